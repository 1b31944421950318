// model_test.cpp - the model's unit tests (make -C model test). Each holds one part to a closed form or a
// known answer, tight enough to catch a factor of 2 or a swapped sign. Prints one line a check and
// "MODEL TEST PASS" or "MODEL TEST FAIL" last; exits non-zero on a failure.
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "bench.hpp"
#include "char.hpp"
#include "linear.hpp"
#include "lf.hpp"
#include "plan.hpp"
#include "spectrum.hpp"
#include "dtc.hpp"
#include "cp.hpp"
#include "vco.hpp"

namespace fs = std::filesystem;

namespace {

constexpr double kPi = 3.14159265358979323846;
int failures = 0;
std::string standin_dir() { return "tests/standin"; }
std::string build_dir = "build";   // the Makefile's B (argv[1]): mango_model and the scratch inputs

void check(bool ok, const std::string& what) {
  std::printf("%s %s\n", ok ? "ok  " : "FAIL", what.c_str());
  if (!ok) ++failures;
}

std::string fmt(const char* f, double a, double b) {
  char buf[256];
  std::snprintf(buf, sizeof buf, f, a, b);
  return buf;
}

// --- closed forms ------------------------------------------------------------------------------------------
// the positive real root of a x^3 + b x^2 + c x + d = 0 (Cardano / trigonometric), given that there is one
double positive_cubic_root(double a, double b, double c, double d) {
  b /= a; c /= a; d /= a;
  const double p = c - b * b / 3, q = 2 * b * b * b / 27 - b * c / 3 + d;
  const double disc = q * q / 4 + p * p * p / 27;
  std::vector<double> roots;
  if (disc >= 0) {
    const double s = std::sqrt(disc);
    roots.push_back(std::cbrt(-q / 2 + s) + std::cbrt(-q / 2 - s) - b / 3);
  } else {
    const double r = 2 * std::sqrt(-p / 3), phi = std::acos(3 * q / (p * r));
    for (int k = 0; k < 3; ++k) roots.push_back(r * std::cos((phi - 2 * kPi * k) / 3) / 1 - b / 3);
  }
  double best = -1;
  for (double x : roots)
    if (x > 0) best = x;
  return best;
}

// 1. The Lf's step: a current step I from rest, against the Laplace solution. With tau1 = R1 C1, tau3 = R3 C3t:
//    Vtune(s) = I (1 + s tau1) / (s^2 D(s)),  D = C2 tau1 tau3 s^2 + (C2 (tau1 + tau3) + C1 tau3 + C3t tau1) s + Ctot
//    vtune(t) = I [t/Ctot + (tau1 Ctot - D'(0))/Ctot^2 + sum_k (1 + p_k tau1) exp(p_k t) / (p_k^2 D'(p_k))]
//    and vctrl(t) from Vctrl(s) = I (1 + s tau1)(1 + s tau3) / (s^2 D(s)) likewise.
void test_lf_step() {
  const double r1 = 8e3, c1 = 80e-12, c2 = 3.3e-12, r3 = 5.7e3, c3 = 1.1e-12, i = 300e-6;
  const double t1 = r1 * c1, t3 = r3 * c3, ct = c1 + c2 + c3;
  const double a2 = c2 * t1 * t3, a1 = c2 * (t1 + t3) + c1 * t3 + c3 * t1, a0 = ct;
  const double disc = std::sqrt(a1 * a1 - 4 * a2 * a0);
  const double p[2] = {(-a1 + disc) / (2 * a2), (-a1 - disc) / (2 * a2)};
  auto dprime = [&](double s) { return 2 * a2 * s + a1; };
  auto vtune = [&](double t) {
    double v = t / ct + (t1 * ct - a1) / (ct * ct);
    for (double pk : p) v += (1 + pk * t1) * std::exp(pk * t) / (pk * pk * dprime(pk));
    return i * v;
  };
  auto vctrl = [&](double t) {
    // F(s) = (1 + s t1)(1 + s t3) / (s^2 D): residue at 0 of order 2: t/ct + d/ds[(1+s t1)(1+s t3)/D](0)
    double v = t / ct + ((t1 + t3) * ct - a1) / (ct * ct);
    for (double pk : p) v += (1 + pk * t1) * (1 + pk * t3) * std::exp(pk * t) / (pk * pk * dprime(pk));
    return i * v;
  };
  Lf lf(r1, c1, c2, r3, c3);
  lf.set_all_v(0);
  double worst = 0, t = 0;
  const double steps[] = {0.1e-9, 0.37e-9, 1e-9, 2.5e-9, 7e-9, 20e-9, 50e-9, 200e-9, 1e-6};
  for (double dt : steps) {
    lf.advance(dt, i);
    t += dt;
    worst = std::max({worst, std::fabs(lf.vtune_v() - vtune(t)) / std::fabs(vtune(t)),
                      std::fabs(lf.vctrl_v() - vctrl(t)) / std::fabs(vctrl(t))});
  }
  check(worst < 1e-6, fmt("Lf step against its Laplace solution: worst relative error %.2e over 0.1 ns-1.4 us (limit %.0e)", worst, 1e-6));
  // vtune ahead without moving matches advancing
  Lf a(r1, c1, c2, r3, c3), b(r1, c1, c2, r3, c3);
  a.set_all_v(0.5); b.set_all_v(0.5);
  a.advance(3e-9, i);
  const double ahead = b.vtune_after_v(3e-9, i);
  check(std::fabs(ahead - a.vtune_v()) < 1e-12, fmt("Lf vtune_after_v equals advance: %.3e V apart", std::fabs(ahead - a.vtune_v()), 0));
  // hold: every node settles to the tap through r_out, and charge is conserved without it
  Lf h(r1, c1, c2, r3, c3);
  h.set_all_v(0.2);
  h.set_hold(1000, 0.6);
  h.advance(50e-6, 0);
  check(std::fabs(h.vctrl_v() - 0.6) < 1e-9 && std::fabs(h.v1_v() - 0.6) < 1e-9 && std::fabs(h.vtune_v() - 0.6) < 1e-9,
        fmt("Lf hold: vctrl, v1, vtune at the 0.6 V tap after 50 us (%.6f, %.6f V)", h.vctrl_v(), h.vtune_v()));
  Lf q(r1, c1, c2, r3, c3);
  q.set_all_v(0);
  q.advance(10e-9, i);
  q.advance(37e-9, 0);
  const double charge = c2 * q.vctrl_v() + c1 * q.v1_v() + c3 * q.vtune_v();
  check(std::fabs(charge - i * 10e-9) < 1e-6 * i * 10e-9, fmt("Lf conserves charge: %.6e C against %.6e C", charge, i * 10e-9));
}

// 2. The Vco's phase integral for a known vtune ramp on a straight tuning line f = f0 + K (v - v0):
//    phase(t) = (f0 + K k0) t + K r t^2 / 2 for vtune = v0 + k0 + r t; and time_for inverts it.
void test_vco_ramp() {
  Char c;
  c.scalar["vdd_v"] = 1.2;
  const double f0 = 2.4e9, kv = 80e6, v0 = 0.6;
  for (int b = 0; b < 16; ++b)
    for (int k = 0; k < 7; ++k) {
      const double v = 0.18 + 0.14 * k;
      c.vco_v[b].push_back(v);
      c.vco_f_hz[b].push_back(f0 + 10e6 * b + kv * (v - v0));
    }
  Vco vco(c);
  vco.band = 3;
  const double r = 0.2 / 1e-6;   // 0.2 V per microsecond
  auto vt = [&](double tau) { return 0.5 + r * tau; };
  double worst = 0;
  for (double t : {1e-9, 9.8e-9, 100e-9, 1e-6}) {
    const double exact = (f0 + 30e6 + kv * (0.5 - v0)) * t + kv * r * t * t / 2;
    worst = std::max(worst, std::fabs(vco.cycles(t, vt) - exact));
  }
  check(worst < 1e-7, fmt("Vco phase integral of a 0.2 V/us ramp: worst error %.2e cycles over 1 ns-1 us (limit %.0e)", worst, 1e-7));
  const double target = 24.0;
  const double t = vco.time_for(target, vt);
  check(std::fabs(vco.cycles(t, vt) - target) < 1e-9, fmt("Vco time_for: %.3e cycles off at %.4f ns", std::fabs(vco.cycles(t, vt) - target), t * 1e9));
  // a falling ramp runs slower: the sign of Kvco
  auto down = [&](double tau) { return 0.5 - r * tau; };
  check(vco.cycles(1e-6, down) < vco.cycles(1e-6, vt), fmt("Vco: a falling vtune gives fewer cycles (%.1f < %.1f)", vco.cycles(1e-6, down), vco.cycles(1e-6, vt)));
}

// 3. The type-II third-order loop against its closed forms. With the third pole pushed far out (R3 C3t ~ fs),
//    no delay and a fast sampler, L(s) = K (1 + s/wz) / (s^2 (1 + s/wp)), K = Icp Kvco / (N (C1 + C2)),
//    wz = 1/(R1 C1), wp = (C1 + C2)/(R1 C1 C2):
//      crossover x = wc^2:  x^3/wp^2 + x^2 - K^2 x / wz^2 - K^2 = 0
//      phase margin:        atan(wc/wz) - atan(wc/wp)
//      -3 dB x = w^2:       x^3/wp^2 + x^2 (1 - 2K/(wz wp)) - x (2K + K^2/wz^2) - K^2 = 0
//    Then the sampled loop at 100 MHz with 1.5 ns of delay against the Poisson sum of the continuous loop,
//    L(e^{jwT}) = sum_k Lc(f + k f_ref).
void test_loop_closed_forms() {
  const double r1 = 7984.5, c1 = 79.73e-12, c2 = 3.321e-12, icp = 300e-6, kvco = 80e6, n = 24.4;
  const Lf far(r1, c1, c2, 1.0, 1e-16);
  const LinearLoop ll(far, icp, kvco, n, 1e11, 0.0);
  const double kk = icp * kvco / (n * (c1 + c2)), wz = 1 / (r1 * c1), wp = (c1 + c2) / (r1 * c1 * c2);
  const double wc = std::sqrt(positive_cubic_root(1 / (wp * wp), 1, -kk * kk / (wz * wz), -kk * kk));
  const double pm = (std::atan(wc / wz) - std::atan(wc / wp)) * 180 / kPi;
  const double w3 = std::sqrt(positive_cubic_root(1 / (wp * wp), 1 - 2 * kk / (wz * wp), -(2 * kk + kk * kk / (wz * wz)), -kk * kk));
  const double fc = ll.crossover_hz(), pmm = ll.pm_deg(), bw = ll.bw_hz();
  check(std::fabs(fc / (wc / 2 / kPi) - 1) < 2e-3, fmt("crossover %.4f MHz against the closed form %.4f MHz", fc / 1e6, wc / 2 / kPi / 1e6));
  check(std::fabs(pmm - pm) < 0.1, fmt("phase margin %.3f deg against the closed form %.3f deg", pmm, pm));
  check(std::fabs(bw / (w3 / 2 / kPi) - 1) < 2e-3, fmt("closed-loop -3 dB %.4f MHz against the closed form %.4f MHz", bw / 1e6, w3 / 2 / kPi / 1e6));
  // sampled loop with delay against the Poisson sum
  const Lf lf(r1, c1, c2, 5748.5, 1.107e-12);
  const LinearLoop s(lf, icp, kvco, n, 100e6, 1.5e-9);
  double worst = 0;
  for (double f : {0.2e6, 1.2e6, 5e6, 20e6, 45e6}) {
    std::complex<double> sum = 0;
    for (long k = -40000; k <= 40000; ++k) sum += s.open_continuous(f + k * 100e6);
    worst = std::max(worst, std::abs(s.open_sampled(f) - sum) / std::abs(sum));
  }
  check(worst < 1e-4, fmt("sampled loop gain equals the Poisson sum of the continuous one: worst %.1e (limit %.0e)", worst, 1e-4));
  // the impulse sampler adds no half-period lag (the loop's response to a charge is continuous at t = 0, so
  // the Poisson sum has no mid-point term): the sampled PM is the continuous one less the delay's 360 fc tau,
  // to the aliases' few hundredths of a degree (a zero-order-hold model would take 360 fc T/2 = 2.2 deg more)
  const LinearLoop cont(lf, icp, kvco, n, 1e11, 1.5e-9);
  const double pm_s = s.pm_deg();
  check(std::fabs(pm_s - cont.pm_deg()) < 0.3 && std::fabs(s.crossover_hz() / cont.crossover_hz() - 1) < 0.01,
        fmt("sampled loop (100 MHz, 1.5 ns): PM %.2f deg against the continuous loop's %.2f deg with the same delay", pm_s, cont.pm_deg()));
}

// 4. The spur measure itself (spectrum.hpp) on made records of 2^14 points, the phase in cycles:
//    a sinusoidal PM of beta rad gives J1(beta)/J0(beta) dBc at its frequency (a line between bins read whole);
//    one at 0.7 f_s is folded to 0.3 f_s; a PM of 2 rad stated against the total power reads J1(2)^2 (the carrier
//    J0(2)^2 is 13 dB down); a record with nothing but its carrier, or a NaN, evaluates no line and throws.
void test_spectrum() {
  const double fs = 100e6;
  const long n = 1L << 14;
  auto pm = [&](double beta, double f) {
    std::vector<double> x(n);
    for (long k = 0; k < n; ++k) x[k] = 24.0039 * k + 0.37 + beta / (2 * kPi) * std::sin(2 * kPi * f * k / fs + 0.4);
    return x;
  };
  auto j1j0 = [](double beta) { return 20 * std::log10(std::cyl_bessel_j(1, beta) / std::cyl_bessel_j(0, beta)); };
  {
    const double f = 390.123e3;   // 63.9 bins: between bins
    const PhaseSpectrum s = phase_spectrum(pm(0.3, f), fs);
    const Line l = largest_lines(s, false)[0];
    check(std::fabs(l.db - j1j0(0.3)) < 0.02 && std::fabs(l.f_hz - f) < 0.1 * s.bin_hz(),
          fmt("0.3-rad PM at 390.123 kHz, between bins: %.3f dBc against J1/J0 %.3f dBc", l.db, j1j0(0.3)) +
              fmt(", at %.3f kHz (%.1f Hz off)", l.f_hz / 1e3, l.f_hz - f));
  }
  {
    const double f = 0.7 * fs + 1234.5;
    const PhaseSpectrum s = phase_spectrum(pm(0.05, f), fs);
    const Line l = largest_lines(s, false)[0];
    const double want_f = fs - f;
    check(std::fabs(l.db - j1j0(0.05)) < 0.02 && std::fabs(l.f_hz - want_f) < 0.1 * s.bin_hz(),
          fmt("PM at 0.7 f_s: folded to %.4f MHz (want %.4f MHz)", l.f_hz / 1e6, want_f / 1e6) +
              fmt(", %.3f dBc against %.3f dBc", l.db, j1j0(0.05)));
  }
  {
    const PhaseSpectrum s = phase_spectrum(pm(2.0, 390.123e3), fs);
    const Line l = largest_lines(s, true)[0];
    const double want = 20 * std::log10(std::cyl_bessel_j(1, 2.0)), carrier = 10 * std::log10(s.carrier / s.total);
    check(std::fabs(l.db - want) < 0.02 && std::fabs(carrier - 20 * std::log10(std::fabs(std::cyl_bessel_j(0, 2.0)))) < 0.02,
          fmt("2-rad PM against the total power: %.3f dB against J1(2)^2 %.3f dB", l.db, want) +
              fmt("; the carrier %.2f dB of the total (J0(2)^2 %.2f dB)", carrier, 20 * std::log10(std::cyl_bessel_j(0, 2.0))));
  }
  {
    std::vector<double> x(n);
    for (long k = 0; k < n; ++k) x[k] = 24.0039 * k + 0.37;
    std::string msg = "(no error)";
    try {
      largest_lines(phase_spectrum(x, fs), false);
    } catch (const std::exception& e) {
      msg = e.what();
    }
    check(msg.find("no line") != std::string::npos, "a carrier alone evaluates no line: \"" + msg.substr(0, 60) + "...\"");
    x[77] = std::nan("");
    msg = "(no error)";
    try {
      phase_spectrum(x, fs);
    } catch (const std::exception& e) {
      msg = e.what();
    }
    check(msg.find("not finite") != std::string::npos, "a NaN in the record fails: \"" + msg + "\"");
  }
}

// A channel of the stand-in folder with an exact DTC (delays 1.5 ns - E T0/256, T0 the channel's period) and the
// sampled loop about its lock point: L with the delay from the VCO crossing to the charge (loopgain's), and L' with
// the delay from the reference edge, where the model reads the VCO phase, to the charge (half the PFD pulse).
// A time error e on fb reaches the VCO phase read at the reference edges as -L'/(1 + L) e (in seconds of the
// VCO): |H_s| = |L'/(1 + L)|, 1 in band, the sampled loop's answer beyond it.
struct Channel {
  Char c;
  uint32_t fcw = 0;
  double f_ref = 0, f_hz = 0, t0 = 0, v = 0;
  int band = -1;
  static constexpr int kIcp = 5;
  explicit Channel(double mhz) : c(read_char(standin_dir())) {
    f_ref = c.need("f_ref_hz");
    fcw = fcw_for(mhz * 1e6, f_ref);
    f_hz = fcw_f_hz(fcw, f_ref);
    t0 = 1 / f_hz;
    c.scalar["dtc_t_s"] = t0;
    for (int e = 0; e < 256; ++e) c.dtc_delay_s[e] = 1.5e-9 - e / 256.0 * t0;
    Vco vco(c);
    Cp cp(c);
    band = band_by_rule(vco, cp, f_hz);
    v = lock_vtune(vco, band, f_hz, c.vdd_v());
  }
  double frac() const { return ((fcw & 0xFFFF) + 0.5) / 65536; }
  LinearLoop loop(double delay_s) const {
    Vco vco(c);
    Cp cp(c);
    const Lf lf(c.need("lf_r1_ohm"), c.need("lf_c1_f"), c.need("lf_c2_f"), c.need("lf_r3_ohm"), c.need("lf_c3_f") + c.need("vco_cvar_f"));
    return LinearLoop(lf, cp.icp_a(kIcp, v), vco.kvco_hz_v(band, v), f_hz / f_ref, f_ref, delay_s);
  }
  double h_s(double f) const {
    const double half_pulse = 0.25 * (c.need("pfd_reset_up_s") + c.need("pfd_reset_dn_s"));
    const double tau = c.need("ckvco_delay_s") + (Dtc(c).delay_s(128, t0) - t0) + half_pulse;
    return std::abs(loop(half_pulse).open_sampled(f) / (1.0 + loop(tau).open_sampled(f)));
  }
  // the VCO phase at n reference edges, 10 us after a near-lock start, on folder d
  std::vector<double> record(const Char& d, bool dtc_on, long n) const {
    auto b = near_lock(d, fcw, band, kIcp, dtc_on);
    b->loop->run_until(b->t_start_s + 10e-6);
    b->edges.clear();
    b->loop->run_ref_edges(n);
    return b->edges.ref_cyc;
  }
};

// 5. A known DTC error gives a known spur (2400.1 MHz, in band; 2^14 reference cycles): a 10 ps sinusoid over the
//    256 codes against 20 log(J1(beta)/J0(beta)), beta = 2 pi f_vco A |H(f_frac)|; a 2 % gain error against
//    20 log(g |H|) (a sawtooth of g T p-p has a fundamental of g T / pi); an exact DTC far below.
void test_dtc_spur() {
  const Channel ch(2400.1);
  const double f_frac = ch.frac() * ch.f_ref;
  const double h = ch.h_s(f_frac);
  auto run = [&](const std::function<double(int)>& err_s) {
    Char d = ch.c;
    for (int e = 0; e < 256; ++e) d.dtc_delay_s[e] += err_s(e);
    return line_near(phase_spectrum(ch.record(d, true, 1L << 14), ch.f_ref), f_frac, false).db;
  };
  const double a = 10e-12;
  const double beta = 2 * kPi * ch.f_hz * a * h;
  const double want_sin = 20 * std::log10(std::cyl_bessel_j(1, beta) / std::cyl_bessel_j(0, beta));
  const double got_sin = run([&](int e) { return a * std::sin(2 * kPi * e / 256); });
  check(std::fabs(got_sin - want_sin) < 0.5, fmt("DTC sinusoid of 10 ps over the codes: %.2f dBc against %.2f dBc", got_sin, want_sin));
  const double g = 0.02;
  const double got_saw = run([&](int e) { return g * e / 256.0 * ch.t0; });
  const double want_saw = 20 * std::log10(g * h);
  check(std::fabs(got_saw - want_saw) < 0.5, fmt("DTC gain error of 2 %%: %.2f dBc against %.2f dBc", got_saw, want_saw));
  const double got_none = run([](int) { return 0.0; });
  check(got_none < want_saw - 15, fmt("exact DTC: %.1f dBc, far below the 2 %% case's %.1f dBc", got_none, want_saw));
}

// 5b. The spur task's reading on records of 2^17 reference cycles (DR-21), each against its closed form:
//  a. a fraction of 0.7 (2470 MHz): a DTC error A sin(2 pi E/256), A = 50 ps, sweeps its period once per
//     accumulator turn, a line at frac f_ref = 70.0005 MHz that the reference folds to 29.9995 MHz, beyond the
//     loop: beta = 2 pi f_vco A (T/T0) sinc(1/256) |H_s(f)|, level 20 log(J1/J0) dBc (about -54.6: above the
//     dither's random walk, which reads about -57.8 dBc in the five bins next to the carrier's, docs/notes/131);
//  b. an aliased line (2437 MHz, DTC off: fb carries the accumulator's sawtooth, acc/2^16 of a VCO period; its
//     harmonic h has T/(pi h) of amplitude): h = 27 falls at |27 frac - 10| f_ref = 992.6 kHz, in band,
//     beta = 2 |H_s| / 27, level against the total power 20 log(J1/J0) + the carrier's share of the total;
//  c. the truncation of acc[7:0] (2400.39 MHz, frac[7:0] = 255, exact DTC): fb carries -u T/2^16, u = acc[7:0],
//     which steps by -1 + d (the dither d in {0, 1}, mean 1/2): a random walk on 256 states, mean drift 1/2 a
//     cycle, so a sawtooth of T/256 p-p at f_ref/512 = 195.3 kHz whose period wanders. Its first harmonic,
//     u's Fourier term c_1 z, c_1 = 1/(exp(-j 2 pi/256) - 1) (|c_1| = 1/(2 sin(pi/256)) = 40.75), has
//     E[z_{k+1} | z_k] = phi z_k, phi = (1 + exp(-j 2 pi/256))/2: a line at -f_ref/512 with its power
//     (2 pi |c_1| |H_s| / 2^16)^2 (-48.16 dBc at |H_s| = 1) spread to a Lorentzian of half-width
//     -ln|phi| f_ref / 2 pi = 1.20 kHz (1.6 bins). Under the window its expected bins are
//        E|Y_n|^2 = s^2 (2 Re sum_k w_k A_k - sum_k w_k^2),  A_k = w_k + phi exp(-j 2 pi n/N) A_{k-1},
//     s = 2 pi |c_1| |H_s| / 2^16, against the carrier's N sum w_k^2. The task's five bins read part of it (about
//     -50 dBc): the largest line must lie within 2 bins of 195.3 kHz and read within 3 dB of the five bins'
//     expectation (one record: the bins scatter); the power of 65 bins about it within 1 dB of theirs.
void test_long_record() {
  const long n = 1L << 17;
  auto j1j0 = [](double beta) { return 20 * std::log10(std::cyl_bessel_j(1, beta) / std::cyl_bessel_j(0, beta)); };
  {  // a. frac 0.7
    const Channel ch(2470.0);
    const double f_line = ch.f_ref * (1 - ch.frac());   // the fold of frac f_ref
    const double a = 50e-12;
    Char d = ch.c;
    for (int e = 0; e < 256; ++e) d.dtc_delay_s[e] += a * std::sin(2 * kPi * e / 256);
    const PhaseSpectrum s = phase_spectrum(ch.record(d, true, n), ch.f_ref);
    const Line l = largest_lines(s, false)[0];
    const double beta = 2 * kPi * ch.f_hz * a * (ch.t0 / ch.c.need("dtc_t_s")) * std::sin(kPi / 256) / (kPi / 256) * ch.h_s(f_line);
    check(std::fabs(l.f_hz - f_line) < s.bin_hz() && std::fabs(l.db - j1j0(beta)) < 0.5,
          fmt("frac 0.70001 (2470 MHz), a 50 ps DTC sinusoid: the largest line %.2f dBc against %.2f dBc", l.db, j1j0(beta)) +
              fmt(" (|H_s| %.4f), at %.4f MHz", ch.h_s(f_line), l.f_hz / 1e6) + fmt(" (folded %.4f MHz)", f_line / 1e6, 0));
  }
  {  // b. the aliased line of the DTC off
    const Channel ch(2437.0);
    const double x = 27 * ch.frac();
    const double f_line = std::fabs(x - std::nearbyint(x)) * ch.f_ref;
    const PhaseSpectrum s = phase_spectrum(ch.record(ch.c, false, n), ch.f_ref);
    const double carrier = 10 * std::log10(s.carrier / s.total);
    const Line l = line_near(s, -f_line, true), u = line_near(s, f_line, true);
    const Line& got = l.db > u.db ? l : u;
    const double beta = 2 * ch.h_s(f_line) / 27;
    const double want = j1j0(beta) + carrier;
    check(std::fabs(got.db - want) < 0.5 && std::fabs(got.f_hz - f_line) < s.bin_hz(),
          fmt("2437 MHz DTC off, the 27th harmonic folded: %.2f dB against the total, the closed form %.2f dB", got.db, want) +
              fmt(" (carrier %.2f dB of the total), at %.2f kHz", carrier, got.f_hz / 1e3) + fmt(" (want %.2f kHz)", f_line / 1e3, 0));
  }
  {  // c. the truncation line
    const Channel ch(2400.39);
    const double f_t = ch.f_ref / 512;
    const double c1 = 1 / (2 * std::sin(kPi / 256)), hs = ch.h_s(f_t);
    const double s_amp = 2 * kPi * c1 * hs / 65536;
    const std::complex<double> phi = 0.5 * (1.0 + std::polar(1.0, -2 * kPi / 256));
    std::vector<double> w(n);
    double sw2 = 0;
    for (long k = 0; k < n; ++k) {
      const double u = 2 * kPi * k / n;
      w[k] = 0.42 - 0.5 * std::cos(u) + 0.08 * std::cos(2 * u);
      sw2 += w[k] * w[k];
    }
    auto expected_bin = [&](long bin) {   // E|Y_bin|^2 of the line at -f_t over the carrier's power N sum w^2
      const std::complex<double> rho = phi * std::polar(1.0, -2 * kPi * bin / n);
      std::complex<double> acc = 0, sum = 0;
      for (long k = 0; k < n; ++k) {
        acc = w[k] + rho * acc;
        sum += w[k] * acc;
      }
      return s_amp * s_amp * (2 * sum.real() - sw2) / (n * sw2);
    };
    const long b0 = -std::lround(f_t / (ch.f_ref / n));   // -256
    double five = 0, wide = 0;
    for (long b = b0 - 32; b <= b0 + 32; ++b) {
      const double e = expected_bin(b);
      wide += e;
      if (std::labs(b - b0) <= 2) five += e;
    }
    const PhaseSpectrum s = phase_spectrum(ch.record(ch.c, true, n), ch.f_ref);
    const Line l = largest_lines(s, false)[0];
    double got_wide = 0;
    for (long b = b0 - 32; b <= b0 + 32; ++b) got_wide += s.at(b);
    got_wide /= s.carrier;
    check(std::fabs(l.f_hz - f_t) < 2 * s.bin_hz() && std::fabs(l.db - 10 * std::log10(five)) < 3,
          fmt("2400.39 MHz, exact DTC: the largest line, acc[7:0]'s truncation, %.2f dBc against the five bins' %.2f dBc", l.db, 10 * std::log10(five)) +
              fmt(" (whole line %.2f dBc), at %.3f kHz", 20 * std::log10(s_amp), l.f_hz / 1e3) + fmt(" (want %.3f kHz)", f_t / 1e3, 0));
    check(std::fabs(10 * std::log10(got_wide / wide)) < 1,
          fmt("the truncation line's 65 bins (+-24.8 kHz, lower sideband): %.2f dBc against %.2f dBc", 10 * std::log10(got_wide), 10 * std::log10(wide)));
  }
}

// 6. The loop: the exact DTC takes the fractional error out (fb - ref within about a DTC LSB of its mean, against
//    the uncorrected ~T/sqrt(12) with the DTC off), the channel's frequency is met, and an E that meets the
//    wrong divider edge (the sign of E reversed) is caught.
void test_loop_cancels() {
  Char c = read_char(standin_dir());
  const double f_ref = c.need("f_ref_hz");
  const uint32_t fcw = fcw_for(2441.7e6, f_ref);
  const double f_hz = fcw_f_hz(fcw, f_ref), t0 = 1 / f_hz;
  c.scalar["dtc_t_s"] = t0;
  Vco vco(c);
  Cp cp(c);
  const int band = band_by_rule(vco, cp, f_hz);
  auto rms_of = [&](const Char& d, bool dtc_on, double* ferr) {
    auto b = near_lock(d, fcw, band, 5, dtc_on);
    b->loop->run_until(b->t_start_s + 8e-6);
    const double t1 = b->t_start_s + 8e-6, t0w = t1 - 5e-6;
    const auto pe = phase_errors(b->edges, t0w, t1);
    double m = 0, r = 0;
    for (auto& [t, e] : pe) m += e / pe.size();
    for (auto& [t, e] : pe) r += (e - m) * (e - m) / pe.size();
    if (ferr) *ferr = mean_f_hz(b->edges, t0w, t1) - f_hz;
    return std::sqrt(r);
  };
  Char exact = c;
  for (int e = 0; e < 256; ++e) exact.dtc_delay_s[e] = 1.5e-9 - e / 256.0 * t0;
  double ferr = 0;
  const double on = rms_of(exact, true, &ferr), off = rms_of(exact, false, nullptr);
  check(on < 1.2, fmt("exact DTC at 2441.7 MHz: fb - ref %.3f ps rms (a DTC LSB is %.2f ps)", on, t0 / 256 * 1e12));
  check(off > 0.8 * t0 * 1e12 / std::sqrt(12.0), fmt("DTC off: %.1f ps rms, near T/sqrt(12) = %.1f ps", off, t0 * 1e12 / std::sqrt(12.0)));
  check(std::fabs(ferr) < 2e3, fmt("frequency over 5 us: %.3f kHz from the channel", ferr / 1e3, 0));
  Char reversed = c;   // E's weight reversed: the DTC adds the error instead of taking it out
  for (int e = 0; e < 256; ++e) reversed.dtc_delay_s[e] = 1.5e-9 - (255 - e) / 256.0 * t0;
  const double rev = rms_of(reversed, true, nullptr);
  check(rev > 10 * on && rev > 50, fmt("E reversed: fb - ref %.1f ps rms (caught: over 50 ps)", rev, 0));
}

// 6b. DR-13's signature: an accumulator whose E is timed for one carry latency, on a chain of the other,
//     puts E on the wrong divider edge; fb - ref then falls on two branches a VCO period apart (at 2441.7 MHz,
//     frac 0.417: near +0.42 T and -0.58 T for the dsm at 1 on a chain at 2, as the first loop showed).
void test_wrong_latency() {
  for (const auto& [l_dsm, l_chain] : {std::pair<int, int>{2, 1}, std::pair<int, int>{1, 2}}) {
    Char c = read_char(standin_dir());
    c.scalar["carry_latency_cycles"] = l_chain;
    const double f_ref = c.need("f_ref_hz");
    const uint32_t fcw = fcw_for(2441.7e6, f_ref);
    const double f_hz = fcw_f_hz(fcw, f_ref), t0 = 1 / f_hz;
    for (int e = 0; e < 256; ++e) c.dtc_delay_s[e] = 1.5e-9 - e / 256.0 * t0;
    c.scalar["dtc_t_s"] = t0;
    Vco vco(c);
    Cp cp(c);
    DsmSetup s;
    s.band = band_by_rule(vco, cp, f_hz);
    s.icp = 5;
    s.fcw = fcw;
    auto ctrl = make_dsm_ctrl(l_dsm, &s);
    Loop l(c, *ctrl);
    Edges e;
    l.reset(true);
    l.reset(false);
    l.set_filter_v(lock_vtune(vco, s.band, f_hz, c.vdd_v()));
    attach(l, e);
    l.run_until(100e-9);
    const double t_ref = e.fb_s.back() + 1 / f_ref;
    l.restart_ref(t_ref);
    l.run_until(t_ref - 1e-9);
    s.rstb = true;
    l.refresh_pins();
    l.run_until(t_ref + 8e-6);
    const auto pe = phase_errors(e, t_ref + 3e-6, t_ref + 8e-6);
    double m = 0, r = 0;
    for (auto& [t, x] : pe) m += x / pe.size();
    for (auto& [t, x] : pe) r += (x - m) * (x - m) / pe.size();
    char buf[160];
    std::snprintf(buf, sizeof buf, "E on the wrong divider edge (dsm latency %d, chain %d): fb - ref %.1f ps rms (caught: over 50 ps)",
                  l_dsm, l_chain, std::sqrt(r));
    check(std::sqrt(r) > 50, buf);
  }
}

// 7. A missing or garbled input fails, naming the file and the line.
void test_bad_inputs() {
  const fs::path base = fs::path(build_dir) / "test_inputs";
  fs::remove_all(base);
  auto copy = [&](const std::string& name) {
    const fs::path d = base / name;
    fs::create_directories(d);
    for (const auto& f : fs::directory_iterator(standin_dir()))
      if (f.path().extension() == ".csv" || f.path().extension() == ".txt") fs::copy_file(f.path(), d / f.path().filename());
    return d;
  };
  auto edit_line = [](const fs::path& file, int line_no, const std::string& text) {
    std::ifstream in(file);
    std::vector<std::string> lines;
    std::string s;
    while (std::getline(in, s)) lines.push_back(s);
    in.close();
    if (text.empty()) lines.erase(lines.begin() + line_no - 1);
    else lines[line_no - 1] = text;
    std::ofstream out(file);
    for (auto& l : lines) out << l << "\n";
  };
  auto expect = [&](const fs::path& dir, const std::string& must, const std::string& what) {
    std::string msg = "(no error)";
    try {
      read_char(dir.string());
    } catch (const InputError& e) {
      msg = e.what();
    }
    check(msg.find(must) != std::string::npos, what + ": \"" + msg + "\"");
  };
  {
    const fs::path d = copy("missing");
    fs::remove(d / "dtc.csv");
    expect(d, "dtc.csv", "missing dtc.csv");
  }
  {
    const fs::path d = copy("garbled_vco");
    edit_line(d / "vco.csv", 5, "0,abc,2.3e9");
    expect(d, "vco.csv:5", "vco.csv line 5 garbled");
  }
  {
    const fs::path d = copy("short_cp");
    edit_line(d / "cp.csv", 9, "1,0.32,3e-4");
    expect(d, "cp.csv:9", "cp.csv line 9 short of a field");
  }
  {
    const fs::path d = copy("no_scalar");
    edit_line(d / "scalars.txt", 8, "");
    expect(d, "scalars.txt", "a scalar missing");
  }
  {
    const fs::path d = copy("header");
    edit_line(d / "dtc.csv", 1, "code,delay_s");
    expect(d, "dtc.csv:1", "dtc.csv without its first line");
  }
  {
    const fs::path d = copy("dtc_code");
    edit_line(d / "dtc.csv", 40, "");
    expect(d, "dtc.csv", "dtc.csv with a code missing");
  }
  {
    const fs::path d = copy("band_points");
    edit_line(d / "vco.csv", 3, "");
    expect(d, "vco.csv", "vco.csv band 0 with 6 points");
  }
  {   // the command line: non-zero exit, the file named, no figure on stdout
    const fs::path d = copy("cli");
    edit_line(d / "cp_hold.csv", 4, "2,0.6,-5");
    const std::string cmd = build_dir + "/mango_model --char " + d.string() + " loopgain > " + (base / "out.txt").string() +
                            " 2> " + (base / "err.txt").string();
    const int rc = std::system(cmd.c_str());
    std::ifstream o(base / "out.txt"), e(base / "err.txt");
    std::stringstream so, se;
    so << o.rdbuf();
    se << e.rdbuf();
    check(rc != 0 && so.str().empty() && se.str().find("cp_hold.csv:4") != std::string::npos,
          "mango_model on a garbled cp_hold.csv: exit " + std::to_string(rc) + ", stdout empty, stderr \"" +
              se.str().substr(0, se.str().find('\n')) + "\"");
  }
  {
    const fs::path t = base / "icp_table.txt";
    std::ofstream(t) << "# x\nchan_slope_q34 = 20\nband 0 = 40\n";
    std::string msg = "(no error)";
    try {
      IcpTable::load(t.string());
    } catch (const InputError& e) {
      msg = e.what();
    }
    check(msg.find("icp_table.txt:3") != std::string::npos, "garbled pump table: \"" + msg + "\"");
  }
}

}  // namespace

int main(int argc, char** argv) {
  if (argc > 1) build_dir = argv[1];
  const std::vector<std::pair<const char*, void (*)()>> tests = {
      {"Lf exact step", test_lf_step},
      {"Vco phase integral", test_vco_ramp},
      {"loop closed forms", test_loop_closed_forms},
      {"spur measure", test_spectrum},
      {"DTC error spur", test_dtc_spur},
      {"long-record lines (DR-21)", test_long_record},
      {"loop cancels the fractional error", test_loop_cancels},
      {"E on the wrong divider edge", test_wrong_latency},
      {"bad inputs", test_bad_inputs},
  };
  for (auto& [name, fn] : tests) {
    std::printf("--- %s\n", name);
    try {
      fn();
    } catch (const std::exception& e) {
      check(false, std::string(name) + " threw: " + e.what());
    }
  }
  std::printf("failures = %d\n%s\n", failures, failures ? "MODEL TEST FAIL" : "MODEL TEST PASS");
  return failures ? 1 : 0;
}
