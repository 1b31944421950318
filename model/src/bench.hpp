// bench.hpp - what the tasks and the tests share: a loop started near lock with the stand-in logic, the
// edges it records, the phase error and mean frequency read from them, the fractional spur.
#pragma once
#include <memory>
#include <utility>
#include <vector>

#include "char.hpp"
#include "ctrl.hpp"
#include "loop.hpp"
#include "plan.hpp"

struct Edges {                       // every reference edge (time, VCO phase, vtune) and every fb edge
  std::vector<double> ref_s, ref_cyc, ref_vtune_v, fb_s;
  void clear() { ref_s.clear(); ref_cyc.clear(); ref_vtune_v.clear(); fb_s.clear(); }
};
void attach(Loop& l, Edges& e);

// (reference edge time, fb - ref in ps) for each reference edge in [from, to) with an fb edge within 5 ns
std::vector<std::pair<double, double>> phase_errors(const Edges& e, double from_s, double to_s);
// mean VCO frequency between the first and last reference edges in [from, to); NaN if fewer than two
double mean_f_hz(const Edges& e, double from_s, double to_s);

// A loop started near lock with the stand-in logic (fixed registers): the filter at the lock point's vtune,
// the divider and DTC running from t = 0 with the PFD held off; the reference is laid one period after the
// last fb edge before 100 ns and the PFD enabled 1 ns before it (as benches/loop.py starts the whole deck).
// Recording starts at t_start_s, the first reference edge.
struct Bench {
  DsmSetup setup;                    // the stand-in's fixed registers (unused with mango_ctrl)
  std::unique_ptr<Ctrl> ctrl;
  std::unique_ptr<Loop> loop;
  Edges edges;
  double f_hz = 0, v_lock = 0, t_start_s = 0;
};
std::unique_ptr<Bench> near_lock(const Char& c, uint32_t fcw, int band, int icp, bool dtc_on);

// A loop from power-on reset with the Verilated mango_ctrl: the filter discharged, the VCO's and the
// reference's phases drawn from seed (the divider's initial phase, fixed seeds); reset released at 50 ns,
// then the APB writes of a user: the pump table and channel term (when table is given), the band override
// (band >= 0), the FCW, and CTRL = en | dtc_en | dither_en | auto_relock | start. t_start_s is the reset's
// release: lock times count from it.
struct ResetStart {
  const IcpTable* table = nullptr;
  int band = -1;                 // BAND_OVR when >= 0
  int icp = -1;                  // every table entry this code and no channel term, when >= 0
  bool dtc_on = true;
  uint64_t seed = 1;
};
std::unique_ptr<Bench> from_reset(const Char& c, uint32_t fcw, const ResetStart& rs);

// CTRL bits and register addresses of mango_ctrl (mango_ctrl_pkg)
namespace reg {
constexpr uint8_t kCtrl = 0x00, kFcw = 0x04, kBandOvr = 0x08, kStatus = 0x0C, kIcp0 = 0x10, kChan = 0x50;
constexpr uint32_t kEn = 1u << 0, kDtcEn = 1u << 1, kDitherEn = 1u << 2, kIntMode = 1u << 3, kAutoRelock = 1u << 4,
                   kStart = 1u << 5;
}  // namespace reg

