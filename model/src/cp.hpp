// cp.hpp - current-steering charge pump (blocks/cp.sp): up and down current of each code against vctrl, as
// measured (cp.csv), and the hold taps (cp_hold.csv).
//   i_vctrl = up * i_up(code, vctrl) - dn * i_dn(code, vctrl)
// The current is taken at vctrl when the pulse or the code changes (a pulse moves vctrl by ~0.1 V, along
// which the measured currents move by under 0.5 %). Outside the measured window the current runs linearly to
// zero at the rail it pushes toward (up at VDD, down at 0), and stays at its end value toward the other rail.
#pragma once
#include <array>

#include "char.hpp"
#include "interp.hpp"

class Cp {
 public:
  explicit Cp(const Char& c) : vdd_v_(c.vdd_v()) {
    for (int code = 0; code < 32; ++code) {
      if (!c.has_code(code)) continue;
      up_[code] = Pchip(c.cp_v[code], c.cp_up_a[code]);
      dn_[code] = Pchip(c.cp_v[code], c.cp_dn_a[code]);
      have_[code] = true;
    }
    for (int h = 1; h <= 4; ++h) { tap_v_[h] = c.hold_v[h]; r_out_ohm_[h] = c.hold_r_ohm[h]; }
  }

  double i_up_a(int code, double vctrl_v) const { return curve(up_[need(code)], vctrl_v, vdd_v_); }
  double i_dn_a(int code, double vctrl_v) const { return curve(dn_[need(code)], vctrl_v, 0.0); }
  double i_a(bool up, bool dn, int code, double vctrl_v) const {
    return (up ? i_up_a(code, vctrl_v) : 0.0) - (dn ? i_dn_a(code, vctrl_v) : 0.0);
  }
  double icp_a(int code, double vctrl_v) const { return 0.5 * (i_up_a(code, vctrl_v) + i_dn_a(code, vctrl_v)); }
  // hold 1..4: vctrl pulled to tap_v through r_out; 0 and 5-7 (never driven by the logic): no hold
  bool holds(int hold) const { return hold >= 1 && hold <= 4; }
  double tap_v(int hold) const { return tap_v_[hold]; }
  double r_out_ohm(int hold) const { return r_out_ohm_[hold]; }
  bool has_code(int code) const { return code >= 0 && code < 32 && have_[code]; }

 private:
  int need(int code) const {
    if (!has_code(code)) throw InputError("cp.csv: pump code " + std::to_string(code) + " not characterised");
    return code;
  }
  // measured inside the window; linear to zero at the rail it pushes toward; flat toward the other
  static double curve(const Pchip& p, double v, double rail_v) {
    const double lo = p.x_min(), hi = p.x_max();
    if (v >= lo && v <= hi) return p(v);
    const double end = v < lo ? lo : hi;
    const bool toward_rail = (rail_v > hi && v > hi) || (rail_v < lo && v < lo);
    if (!toward_rail) return p(end);
    const double f = (v - rail_v) / (end - rail_v);
    return p(end) * std::max(0.0, std::min(1.0, f));
  }
  double vdd_v_;
  std::array<Pchip, 32> up_, dn_;
  std::array<bool, 32> have_{};
  std::array<double, 5> tap_v_{}, r_out_ohm_{};
};
