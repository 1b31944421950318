// vco.hpp - LC oscillator (blocks/vco.sp): frequency of band b against vtune from its tuning curve (vco.csv,
// monotone cubic through the measured points), and its phase, in cycles, rising zero crossing at each integer:
//   phase(t) = phase(0) + integral_0^t f_b(vtune(tau)) dtau
// The integral runs by 4-point Gauss-Legendre on pieces of at most 2 ns (vtune between events is a sum of
// exponentials whose fastest time constant is about 4 ns: the rule's error is far below 1e-9 cycles).
// A band change moves the frequency at once and keeps the phase.
#pragma once
#include <array>
#include <cmath>
#include <stdexcept>

#include "char.hpp"
#include "interp.hpp"

class Vco {
 public:
  explicit Vco(const Char& c) {
    for (int b = 0; b < 16; ++b)
      if (c.has_band(b)) { f_[b] = Pchip(c.vco_v[b], c.vco_f_hz[b]); have_[b] = true; }
  }

  double f_hz(double vtune_v) const { return std::max(kFloorHz, f_[need(band)](vtune_v)); }
  double f_band_hz(int b, double vtune_v) const { return std::max(kFloorHz, f_[need(b)](vtune_v)); }
  double kvco_hz_v(int b, double vtune_v) const { return f_[need(b)].slope(vtune_v); }
  bool has_band(int b) const { return b >= 0 && b < 16 && have_[b]; }

  // cycles made over [0, dt_s], vtune_at(tau) the filter's vtune tau after now
  template <class V>
  double cycles(double dt_s, const V& vtune_at) const {
    static constexpr std::array<double, 4> x = {-0.8611363115940526, -0.3399810435848563, 0.3399810435848563,
                                                0.8611363115940526};
    static constexpr std::array<double, 4> w = {0.3478548451374538, 0.6521451548625461, 0.6521451548625461,
                                                0.3478548451374538};
    if (dt_s <= 0) return 0;
    const int pieces = 1 + static_cast<int>(dt_s / kPieceS);
    const double h = dt_s / pieces;
    double sum = 0;
    for (int p = 0; p < pieces; ++p) {
      const double mid = (p + 0.5) * h;
      for (int i = 0; i < 4; ++i) sum += w[i] * f_hz(vtune_at(mid + 0.5 * h * x[i]));
    }
    return 0.5 * h * sum;
  }

  // time to make dphi cycles from now: Newton on cycles(dt) = dphi (its derivative is f at dt)
  template <class V>
  double time_for(double dphi, const V& vtune_at) const {
    if (dphi <= 0) return 0;
    double dt = dphi / f_hz(vtune_at(0.0));
    for (int it = 0; it < 30; ++it) {
      const double err = cycles(dt, vtune_at) - dphi;
      if (std::fabs(err) < 1e-11) return dt;
      dt -= err / f_hz(vtune_at(dt));
      if (dt < 0) dt = 0;
    }
    throw std::runtime_error("Vco::time_for: no convergence");
  }

  // The band the logic selects. A folder of a seeded run holds only the channel's band: another band (the
  // sequencer's reset band while the dsm takes its FCW) runs on the nearest characterised one, and says so.
  void select(int b) {
    band = b;
    if (has_band(b)) return;
    for (int d = 1; d < 16; ++d)
      for (int c : {b - d, b + d})
        if (has_band(c)) { band = c; ++substituted; return; }
    need(b);
  }

  double phase_cyc = 0;   // cycles; rising zero crossings at integers
  int band = 8;
  long substituted = 0;   // selections of a band that is not characterised

 private:
  int need(int b) const {
    if (!has_band(b)) throw InputError("vco.csv: band " + std::to_string(b) + " not characterised");
    return b;
  }
  static constexpr double kPieceS = 2e-9;
  static constexpr double kFloorHz = 1e8;   // guards a curve extrapolated far outside its window
  std::array<Pchip, 16> f_;
  std::array<bool, 16> have_{};
};
