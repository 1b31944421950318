// loop.hpp - the event-driven synthesizer loop, and the harness that a logic bench can drive.
//
// Blocks (one class each, named as in blocks/): Ref, Pfd (and lockdisc), Cp, Lf, Vco, Mmd, Dtc; the logic behind Ctrl
// (ctrl.hpp). Events: each reference edge (rising: PFD and clk_ref; falling: clk_ref), each divider edge (the
// VCO crossing that ends the count, then div_rt div_delay_s later, where the DTC latches E), the two ck_vco
// falling edges that bound the DTC's phase 1, each fb edge (PFD and clk_fb, rising then falling fb_high_s
// later), and each PFD reset end. Between events the pump current is constant, the filter advances by its
// exact solution and the VCO phase by the integral of its tuning curve; the VCO crossings that the divider
// and the DTC wait for are found by Newton's method on that integral.
// ck_vco reaches the logic only while mmd_rst is high, for kCkVcoPeriods VCO periods after each reference
// edge (the flop that releases mmd_rst is its only user; a ck_vco edge every VCO period for the whole run
// would cost a hundred times the rest).
//
// Harness (for a logic bench; C++17):
//   Char c = read_char("tests/cases/tt");
//   auto ctrl = make_mango_ctrl(int(c.need("carry_latency_cycles")));
//   Loop loop(c, *ctrl);
//   loop.reset(true); loop.run_for(50e-9); loop.reset(false);        // rst_ni low, then high
//   loop.apb_write(0x04, fcw); loop.apb_write(0x00, ctrl_bits);     // two clk_ref cycles each (APB3)
//   uint32_t status = loop.apb_read(0x0C);
//   loop.run_until(20e-6);                                           // time in seconds
//   loop.vco_f_hz(); loop.pins().locked; loop.pins().band_err; ...   // the VCO now, mango_ctrl's outputs
// Observers (on_ref_edge, on_fb_edge, on_div_edge) see every edge with its time.
#pragma once
#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <queue>
#include <vector>

#include "char.hpp"
#include "cp.hpp"
#include "ctrl.hpp"
#include "dtc.hpp"
#include "lf.hpp"
#include "mmd.hpp"
#include "pfd.hpp"
#include "ref.hpp"
#include "vco.hpp"

class Loop {
 public:
  static constexpr int kCkVcoPeriods = 8;     // ck_vco periods given to the logic after a ref edge under mmd_rst
  static constexpr double kFbHighS = 1e-9;    // fb (clk_fb) high time

  Loop(const Char& c, Ctrl& ctrl);

  // --- harness ---
  void reset(bool asserted);                  // rst_ni = !asserted
  void run_until(double t_s);
  void run_for(double dt_s) { run_until(t_s_ + dt_s); }
  void run_ref_edges(long n);                 // until n more reference rising edges have been handled
  void apb_write(uint8_t addr, uint32_t data);
  uint32_t apb_read(uint8_t addr);
  double t_s() const { return t_s_; }
  double vco_f_hz() const { return vco.f_hz(tuning_v(lf.vtune_v())); }
  double vtune_v() const { return lf.vtune_v(); }
  double vctrl_v() const { return lf.vctrl_v(); }
  double vco_phase_cyc() const { return vco.phase_cyc; }
  double div_edge_cyc() const { return div_edge_cyc_; }   // VCO phase of the last divider edge's crossing
  const CtrlPins& pins() const { return pins_; }
  void refresh_pins();                        // after a stand-in's fixed values were changed by hand

  // --- starts ---
  void set_filter_v(double v) { lf.set_all_v(v); update_pump(); }
  // A railed oscillator for a bench (DR-26): the tuning that the oscillator sees held within [lo_v, hi_v], as
  // if vtune had reached a rail there; the filter itself runs on. Default: no limit.
  void clamp_tuning(double lo_v, double hi_v) { tune_lo_v_ = lo_v; tune_hi_v_ = hi_v; }
  double tuning_v(double vtune_v) const { return std::min(tune_hi_v_, std::max(tune_lo_v_, vtune_v)); }
  void restart_ref(double t_first_s);         // reference rising edges from t_first_s on (k counts from 0)
  long ref_edges_seen() const { return ref_edges_; }
  long next_ref_index() const { return k_ref_; }   // index k of the next reference rising edge

  std::function<void(long k, double t_s)> on_ref_edge;
  std::function<void(double t_s)> on_fb_edge;
  std::function<void(double t_s)> on_div_edge;   // the VCO crossing that ends a divider count (edge 0: the
                                                 // crossing before the release, reported at the release)

  const Char& chr;
  Ctrl& ctrl;
  Ref ref;
  Pfd pfd;
  Cp cp;
  Lf lf;
  Vco vco;
  Mmd mmd;
  Dtc dtc;
  const double div_delay_s, ckvco_delay_s;

 private:
  enum class Kind { kDivRt, kFbRise, kFbFall, kCkVcoRise, kCkVcoFall };
  struct Timed {
    double t_s;
    Kind kind;
    bool operator>(const Timed& o) const { return t_s > o.t_s; }
  };
  static constexpr double kNone = std::numeric_limits<double>::infinity();

  void advance(double dt_s, double dphi_cyc);
  void apply_pins();
  void update_pump();
  void update_wide();
  void on_crossing();                          // a phase target reached at the present phase
  void divider_edge(double cross_cyc, double t_cross_s);   // div_rt and the DTC's conversion of one edge
  void handle_ref_rise();
  bool step(double t_end_s);                   // one event; false when t_end_s reached

  double t_s_ = 0;
  double i_pump_a_ = 0;
  CtrlPins pins_;
  long k_ref_ = 0;                             // next reference rising edge
  double ref_fall_s_ = kNone;
  long ref_edges_ = 0;
  long stop_refs_ = -1;
  std::priority_queue<Timed, std::vector<Timed>, std::greater<Timed>> timed_;
  // DTC conversion in progress: the crossings that bound phase 1, its start, its code
  double dtc_m1_ = kNone, dtc_m2_ = kNone, dtc_t1_s_ = 0;
  int dtc_e_ = 255;
  // ck_vco given to the logic: next half-period crossing and the last one to give
  double ck_next_cyc_ = kNone, ck_until_cyc_ = -kNone;
  bool apb_busy_ = false;
  double div_edge_cyc_ = 0;
  bool wide_in_ = false;                       // the verdict the logic has (pfd_wide_i)
  double tune_lo_v_ = -kNone, tune_hi_v_ = kNone;
};
