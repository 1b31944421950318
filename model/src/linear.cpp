// linear.cpp - the sampled loop (linear.hpp).
#include "linear.hpp"

#include <cmath>
#include <stdexcept>

namespace {
constexpr double kPi = 3.14159265358979323846;
using cd = std::complex<double>;
}  // namespace

LinearLoop::LinearLoop(const Lf& lf, double icp, double kvco, double nn, double fref, double tau)
    : icp_a(icp), kvco_hz_v(kvco), n(nn), f_ref_hz(fref), delay_s(tau), modes(lf.charge_response()) {
  if (!(icp > 0 && kvco > 0 && nn > 0 && fref > 0 && tau >= 0)) throw std::invalid_argument("LinearLoop: bad parameters");
}

cd LinearLoop::open_sampled(double f_hz) const {
  const double t = 1 / f_ref_hz;
  const long n0 = static_cast<long>(std::floor(delay_s / t)) + 1;   // first sample after the delay
  const double d = n0 * t - delay_s;                                  // in (0, T]
  const cd zi = std::exp(cd(0, -2 * kPi * f_hz * t));                 // z^-1
  cd sum = 0;
  for (const auto& m : modes) {
    if (m.rate_per_s * t < 1e-9) {   // the integrator: p(t) = a t
      sum += m.a_v_per_c * (t * zi / ((1.0 - zi) * (1.0 - zi)) + d / (1.0 - zi));
    } else {                         // p(t) = a (1 - exp(-r t)) / r
      sum += m.a_v_per_c / m.rate_per_s *
             (1.0 / (1.0 - zi) - std::exp(-m.rate_per_s * d) / (1.0 - std::exp(-m.rate_per_s * t) * zi));
    }
  }
  return icp_a * kvco_hz_v / (n * f_ref_hz) * std::pow(zi, static_cast<double>(n0)) * sum;
}

cd LinearLoop::open_continuous(double f_hz) const {
  const double w = 2 * kPi * f_hz;
  cd z = 0;
  for (const auto& m : modes) z += m.a_v_per_c / cd(m.rate_per_s, w);   // transimpedance to vtune
  return icp_a * kvco_hz_v * z * std::exp(cd(0, -w * delay_s)) / (n * cd(0, w));
}

cd LinearLoop::closed(double f_hz) const { return open_continuous(f_hz) / (1.0 + open_sampled(f_hz)); }

double LinearLoop::crossover_hz() const {
  double lo = 1e3, hi = lo;
  const double top = 0.5 * f_ref_hz;
  while (std::abs(open_sampled(hi)) > 1) {
    lo = hi;
    hi *= 1.05;
    if (hi > top) throw std::runtime_error("LinearLoop: no crossover below f_ref/2");
  }
  if (hi == 1e3) throw std::runtime_error("LinearLoop: |L| < 1 at 1 kHz");
  for (int i = 0; i < 100; ++i) {
    const double mid = std::sqrt(lo * hi);
    (std::abs(open_sampled(mid)) > 1 ? lo : hi) = mid;
  }
  return std::sqrt(lo * hi);
}

double LinearLoop::pm_deg() const {
  const double fc = crossover_hz();
  // unwrap arg L from 1 kHz (near -180 deg: two integrators) up to the crossover
  double prev = std::arg(open_sampled(1e3)) * 180 / kPi;
  if (prev > 0) prev -= 360;
  const int steps = 400;
  for (int i = 1; i <= steps; ++i) {
    const double f = 1e3 * std::pow(fc / 1e3, static_cast<double>(i) / steps);
    double a = std::arg(open_sampled(f)) * 180 / kPi;
    while (a - prev > 180) a -= 360;
    while (a - prev < -180) a += 360;
    prev = a;
  }
  return 180 + prev;
}

double LinearLoop::bw_hz() const {
  const double lim = 1 / std::sqrt(2.0);
  double lo = 1e3, hi = lo;
  const double top = 0.5 * f_ref_hz;
  while (std::abs(closed(hi)) >= lim) {
    lo = hi;
    hi *= 1.02;
    if (hi > top) throw std::runtime_error("LinearLoop: no -3 dB point below f_ref/2");
  }
  for (int i = 0; i < 100; ++i) {
    const double mid = std::sqrt(lo * hi);
    (std::abs(closed(mid)) >= lim ? lo : hi) = mid;
  }
  return std::sqrt(lo * hi);
}
