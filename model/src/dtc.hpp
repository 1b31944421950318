// dtc.hpp - the charge-ratio DTC (blocks/dtc.sp) from its 256 measured delays.
// dtc.csv gives D(E), from the ck_vco falling edge that starts phase 1 (t1) to fb, at the VCO period T0 =
// dtc_t_s. The delay is phase 1 (one VCO period, t2 - t1) plus the full-current ramp and the comparator (fixed)
// less the code's charge share of phase 1, which is a fraction of the period and so scales with it:
//   D(E, T) = T + (D(0) - T0) - (D(0) - D(E)) * T/T0,    fb = t2 + (D(0) - T0) - (D(0) - D(E)) * (t2 - t1)/T0
// with T = t2 - t1 the period the VCO actually made (the channel's, and any modulation on it).
#pragma once
#include <array>

#include "char.hpp"

class Dtc {
 public:
  explicit Dtc(const Char& c) : d_s_(c.dtc_delay_s), t0_s_(c.need("dtc_t_s")) {}
  double fb_s(int e, double t1_s, double t2_s) const {
    return t2_s + (d_s_[0] - t0_s_) - (d_s_[0] - d_s_[e]) * (t2_s - t1_s) / t0_s_;
  }
  double delay_s(int e, double t_vco_s) const { return t_vco_s + (d_s_[0] - t0_s_) - (d_s_[0] - d_s_[e]) * t_vco_s / t0_s_; }

 private:
  std::array<double, 256> d_s_;
  double t0_s_;
};
