// linear.hpp - the sampled loop, linearised about a lock point (loopgain task; tests hold it to closed forms).
//
// A time error e_n (fb against ref, seconds) at reference edge n puts a charge Icp e_n on vctrl, tau after the
// VCO crossing that the fb edge samples (tau: the fb path's delay and half the PFD's pulse, "delays counted").
// vtune answers a unit charge with h(t) = sum_i a_i exp(-r_i t) (Lf::charge_response); the VCO's phase moves by
// Kvco * integral h, the divider's by 1/N of it, and the fb edge by that over f_ref. Sampled at the reference:
//   L(z) = Icp Kvco / (N f_ref) * sum_{m} p(m T - tau) z^-m,   p(t) = integral_0^t h,   T = 1/f_ref
// summed in closed form mode by mode (geometric series). The reference-to-output transfer in band is
//   H(f) = Lc(f) / (1 + L(exp(j 2 pi f T))),   Lc(f) = Icp Kvco Z(j w) exp(-j w tau) / (N j w)
// (Lc the continuous loop gain, Z the filter's transimpedance to vtune): the -3 dB point of |H| is the
// bandwidth; crossover and phase margin are those of L on the unit circle.
#pragma once
#include <array>
#include <complex>

#include "lf.hpp"

struct LinearLoop {
  LinearLoop(const Lf& lf, double icp_a, double kvco_hz_v, double n, double f_ref_hz, double delay_s);

  std::complex<double> open_sampled(double f_hz) const;      // L(exp(j 2 pi f / f_ref))
  std::complex<double> open_continuous(double f_hz) const;   // Lc(f)
  std::complex<double> closed(double f_hz) const;            // H(f)
  double crossover_hz() const;                               // |L| = 1
  double pm_deg() const;                                     // 180 + arg L there (unwrapped from low f)
  double bw_hz() const;                                      // |H| first falls below 1/sqrt(2)

  double icp_a, kvco_hz_v, n, f_ref_hz, delay_s;
  std::array<Lf::Mode, 3> modes;
};
