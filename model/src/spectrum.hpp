// spectrum.hpp - the lines of the VCO output from its phase sampled at the reference edges (DR-21).
//
// The output's phasor y_k = exp(j 2 pi x_k), x_k the excess phase in cycles at reference edge k (the carrier's
// frequency, a least-squares straight line, taken out), under the periodic 3-term Blackman window
// w_k = 0.42 - 0.5 cos(2 pi k/N) + 0.08 cos(4 pi k/N) and a radix-2 FFT of N = 2^m points:
//   P_n = |sum_k w_k y_k exp(-j 2 pi k n / N)|^2,   bin n at n f_ref / N, n = -N/2 .. N/2 - 1
// exact for any modulation depth (no small-angle step). The reference samples the output, so every line of the
// output's phase spectrum, at any offset, lands in -f_ref/2 .. f_ref/2 (aliases fold; no harmonic list is
// needed). A pure carrier fills exactly bins -2 .. 2 (a 3-term cosine window: the carrier's bins); a line
// anywhere between bins puts 99.99 % of its power (-0.0005 dB) into its peak bin +-2. So a line's level is the
// power of the five bins about it, against
//   the carrier: its five bins (dBc; the DTC on, where the phase swings far less than a radian), or
//   the total: every bin (DTC off, where a sawtooth of a VCO period p-p pulls the carrier down by dB: a line
//   is then stated against the output's whole power, which does not move).
// A line's frequency is the power centroid of its five bins, folded into 0 .. f_ref/2 (|offset|); the larger of
// the +f and -f sidebands is the line. A line at a fraction of a bin spread by a random walk (the truncation of
// acc[7:0] under the dither) reads the part of its power within its five bins.
#pragma once
#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

// x - (a + b k), the least-squares line about the record's middle (no large sums of k^2 x)
inline std::vector<double> detrend(const std::vector<double>& x) {
  const size_t n = x.size();
  const double km = 0.5 * (n - 1.0);
  double sx = 0, skk = 0, skx = 0;
  for (size_t k = 0; k < n; ++k) sx += x[k];
  const double xm = sx / n;
  for (size_t k = 0; k < n; ++k) { skk += (k - km) * (k - km); skx += (k - km) * (x[k] - xm); }
  const double b = skx / skk;
  std::vector<double> r(n);
  for (size_t k = 0; k < n; ++k) r[k] = x[k] - xm - b * (k - km);
  return r;
}

// in-place radix-2 FFT, X_n = sum_k x_k exp(-j 2 pi k n / N); N a power of two
inline void fft(std::vector<std::complex<double>>& a) {
  constexpr double kPi = 3.14159265358979323846;
  const size_t n = a.size();
  if (n < 2 || (n & (n - 1))) throw std::invalid_argument("fft: length not a power of two");
  for (size_t i = 1, j = 0; i < n; ++i) {
    size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(a[i], a[j]);
  }
  for (size_t len = 2; len <= n; len <<= 1) {
    const size_t half = len / 2;
    std::vector<std::complex<double>> tw(half);
    for (size_t k = 0; k < half; ++k) tw[k] = std::polar(1.0, -2 * kPi * k / len);   // exact per factor, no drift
    for (size_t i = 0; i < n; i += len)
      for (size_t k = 0; k < half; ++k) {
        const std::complex<double> u = a[i + k], v = a[i + k + half] * tw[k];
        a[i + k] = u + v;
        a[i + k + half] = u - v;
      }
  }
}

struct PhaseSpectrum {
  double fs_hz = 0;
  std::vector<double> p;          // P_n, n = 0 .. N-1 (n >= N/2: negative offsets n - N)
  double carrier = 0, total = 0;  // the carrier's five bins, every bin
  long n() const { return static_cast<long>(p.size()); }
  double bin_hz() const { return fs_hz / p.size(); }
  double at(long signed_bin) const { const long m = n(); return p[((signed_bin % m) + m) % m]; }
  static bool carrier_bin(long signed_bin) { return std::labs(signed_bin) <= kCarrierBins; }
  static constexpr long kCarrierBins = 2;
  static constexpr long kLineBins = 2;   // a line: its peak bin +-2
};

// the spectrum of the phasor of a record of the VCO phase (cycles) at the reference edges, N = 2^m points
inline PhaseSpectrum phase_spectrum(const std::vector<double>& phase_cyc, double fs_hz) {
  constexpr double kPi = 3.14159265358979323846;
  const size_t n = phase_cyc.size();
  if (n < 64 || (n & (n - 1))) throw std::invalid_argument("phase_spectrum: record of " + std::to_string(n) + " points, not a power of two >= 64");
  for (size_t k = 0; k < n; ++k)
    if (!std::isfinite(phase_cyc[k])) throw std::runtime_error("phase_spectrum: the VCO phase at reference edge " + std::to_string(k) + " is not finite");
  const std::vector<double> x = detrend(phase_cyc);
  std::vector<std::complex<double>> y(n);
  for (size_t k = 0; k < n; ++k) {
    const double u = 2 * kPi * k / n;
    const double w = 0.42 - 0.5 * std::cos(u) + 0.08 * std::cos(2 * u);
    y[k] = std::polar(w, 2 * kPi * (x[k] - std::nearbyint(x[k])));
  }
  fft(y);
  PhaseSpectrum s;
  s.fs_hz = fs_hz;
  s.p.resize(n);
  for (size_t k = 0; k < n; ++k) {
    s.p[k] = std::norm(y[k]);
    s.total += s.p[k];
  }
  for (long b = -PhaseSpectrum::kCarrierBins; b <= PhaseSpectrum::kCarrierBins; ++b) s.carrier += s.at(b);
  if (!(s.total > 0) || !std::isfinite(s.total) || !(s.carrier > 0))
    throw std::runtime_error("phase_spectrum: the spectrum has no power (total " + std::to_string(s.total) + ")");
  return s;
}

struct Line {
  double db = 0;          // against the carrier (dBc) or the total power
  double f_hz = 0;        // folded: |offset| in 0 .. f_ref/2
  double signed_hz = 0;   // the sideband: + above the carrier, - below
  long bin = 0;           // the centre of its five bins (signed)
};

// the level and centroid of the five bins about signed bin b, the carrier's bins left out
inline Line line_at_bin(const PhaseSpectrum& s, long b, bool vs_total) {
  double pw = 0, mom = 0;
  for (long j = b - PhaseSpectrum::kLineBins; j <= b + PhaseSpectrum::kLineBins; ++j) {
    if (PhaseSpectrum::carrier_bin(j)) continue;
    pw += s.at(j);
    mom += s.at(j) * j;
  }
  Line l;
  l.bin = b;
  l.db = 10 * std::log10(pw / (vs_total ? s.total : s.carrier));
  l.signed_hz = (pw > 0 ? mom / pw : b) * s.bin_hz();
  l.signed_hz -= s.fs_hz * std::nearbyint(l.signed_hz / s.fs_hz);   // five bins across f_ref/2 fold back
  l.f_hz = std::fabs(l.signed_hz);
  return l;
}

// the largest lines outside the carrier's bins over the whole folded band, largest first, each at least five
// bins from a larger one; throws when none is evaluated (no -1e99, no -inf: a failure)
inline std::vector<Line> largest_lines(const PhaseSpectrum& s, bool vs_total, int count = 1) {
  const long n = s.n(), half = n / 2;
  std::vector<double> sum(n, -1);            // five-bin sums by signed bin + half
  for (long b = -half; b < half; ++b) {
    if (PhaseSpectrum::carrier_bin(b)) continue;
    double pw = 0;
    for (long j = b - PhaseSpectrum::kLineBins; j <= b + PhaseSpectrum::kLineBins; ++j)
      if (!PhaseSpectrum::carrier_bin(j)) pw += s.at(j);
    sum[b + half] = pw;
  }
  // below -200 dBc a five-bin sum is the arithmetic's (the phase's rounding, 1e-9 rad at 3e6 cycles: about
  // -210 dBc in five of 2^17 bins), not a line
  constexpr double kFloor = 1e-20;
  std::vector<Line> out;
  for (int i = 0; i < count; ++i) {
    const long k = static_cast<long>(std::max_element(sum.begin(), sum.end()) - sum.begin());
    const double pw = sum[k];
    if (!(pw > kFloor * s.carrier) || !std::isfinite(pw)) break;
    const Line l = line_at_bin(s, k - half, vs_total);
    if (!std::isfinite(l.db) || !std::isfinite(l.f_hz)) throw std::runtime_error("a line's level or frequency is not finite");
    out.push_back(l);
    for (long j = k - 2 * PhaseSpectrum::kLineBins; j <= k + 2 * PhaseSpectrum::kLineBins; ++j) sum[((j % n) + n) % n] = -1;
  }
  if (out.empty())
    throw std::runtime_error("no line evaluated: no five bins outside the carrier's +-2 stand above -200 dBc (a spectrum "
                             "with nothing but its carrier is not a measurement)");
  return out;
}

// the line nearest a signed offset (its largest five-bin sum within +-3 bins of it): the tests' reading of a
// line whose frequency is known
inline Line line_near(const PhaseSpectrum& s, double signed_hz, bool vs_total) {
  const long c = std::lround(signed_hz / s.bin_hz());
  Line best;
  double best_pw = -1;
  for (long b = c - 3; b <= c + 3; ++b) {
    if (PhaseSpectrum::carrier_bin(b)) continue;
    double pw = 0;
    for (long j = b - PhaseSpectrum::kLineBins; j <= b + PhaseSpectrum::kLineBins; ++j)
      if (!PhaseSpectrum::carrier_bin(j)) pw += s.at(j);
    if (pw > best_pw) { best_pw = pw; best = line_at_bin(s, b, vs_total); }
  }
  if (!(best_pw > 0)) throw std::runtime_error("line_near: no power near " + std::to_string(signed_hz) + " Hz");
  return best;
}
