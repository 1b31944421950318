// plan.hpp - the frequency plan and the register values the model writes: the FCW (register formula of
// architecture.md), the pump table with its channel term (DR-6), the band the search picks and its lock point.
#pragma once
#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "char.hpp"
#include "cp.hpp"
#include "vco.hpp"

// FCW = Nint[20:16] . frac[15:0], frac = round((N - Nint) 2^16 - 1/2) (halves up); the dither's mean 1/2 LSB
// brings the mean back to N. The channel's exact frequency is f_ref (Nint + (frac + 1/2)/2^16).
uint32_t fcw_for(double f_hz, double f_ref_hz);
double fcw_f_hz(uint32_t fcw, double f_ref_hz);

// Pump table (DR-6), one for every corner, as mango_ctrl applies it (mango_ctrl_pkg::icp_code):
//   icp = clamp(ICP_TABLE[band] + round(slope * (N0 - N)), 0, 31)
// slope signed Q3.4 (1/16 code per unit of N) and N0 Q5.8, both in register 0x50 (slope [7:0], N0 [28:16]);
// N the FCW in force in Q5.8 (FCW[20:8], frac truncated to 8 bits); round(x) = (x 2^12 + 2^11) >>> 12.
struct IcpTable {
  std::array<int, 16> table{};
  int slope_q34 = 0;
  int n0_q58 = 24 * 256 + 102;
  std::string source;                       // the file's first line
  int code(int band, uint32_t fcw) const;
  uint32_t chan_reg() const { return (static_cast<uint32_t>(n0_q58) << 16) | static_cast<uint8_t>(slope_q34); }
  static IcpTable load(const std::string& path);   // throws InputError naming file and line
  static std::string default_path();               // model/icp_table.txt beside build/
};

// The search's choice, computed from the tuning table (the stand-in until mango_ctrl's own search runs; the
// rule of architecture.md and docs/logic.md): successive approximation at the 0.5 VDD tap (hold 2) for the
// highest band below the target; one race at the fourth tap (hold 4) moves to b+1 if the target is above it;
// the window test keeps a band whose hold-1 and hold-3 tap frequencies straddle the target, else tries the
// neighbour toward the target. -1: band_err.
int band_by_rule(const Vco& vco, const Cp& cp, double f_hz);

// vtune at which band b makes f_hz (bisection on the tuning curve over 0-VDD); NaN if it cannot.
double lock_vtune(const Vco& vco, int band, double f_hz, double vdd_v);

// 2390-2490 MHz every step_mhz. The rows (lock_time, loopgain) read every channel the search can be given, on
// kRowGridMhz; the pump table is fitted to the lock points of kTableGridMhz (model/icp_table.txt).
constexpr int kRowGridMhz = 1;
constexpr int kTableGridMhz = 5;
std::vector<double> channel_grid_hz(int step_mhz);
