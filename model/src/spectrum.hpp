// spectrum.hpp - a spur of the VCO output from its phase sampled at the reference edges.
// The output's phasor y_k = exp(j 2 pi x_k), x_k the excess phase in cycles (a straight line, the carrier's
// frequency, taken out), under a 4-term Blackman-Harris window (side lobes -92 dB):
//   Y(f) = sum_k w_k y_k exp(-j 2 pi f k / f_s),    spur at f = |Y(f)|^2 / |Y(0)|^2   (dBc)
// exact for any modulation depth (no small-angle step); a line at f needs a record of at least 4 f_s / f
// samples to stand clear of the carrier's main lobe.
#pragma once
#include <cmath>
#include <complex>
#include <stdexcept>
#include <vector>

inline std::vector<double> detrend(const std::vector<double>& x) {
  const size_t n = x.size();
  double sk = 0, sx = 0, skk = 0, skx = 0;
  for (size_t k = 0; k < n; ++k) { sk += k; sx += x[k]; skk += double(k) * k; skx += k * x[k]; }
  const double b = (n * skx - sk * sx) / (n * skk - sk * sk), a = (sx - b * sk) / n;
  std::vector<double> r(n);
  for (size_t k = 0; k < n; ++k) r[k] = x[k] - a - b * k;
  return r;
}

// dBc of the larger of the two lines at +-f_hz
inline double spur_dbc(const std::vector<double>& excess_cyc, double f_hz, double fs_hz) {
  constexpr double kPi = 3.14159265358979323846;
  const size_t n = excess_cyc.size();
  if (n < 4 * fs_hz / f_hz) throw std::runtime_error("spur_dbc: record too short for the line");
  const std::vector<double> x = detrend(excess_cyc);
  std::complex<double> y0 = 0, yp = 0, ym = 0;
  for (size_t k = 0; k < n; ++k) {
    const double u = 2 * kPi * k / (n - 1);
    const double w = 0.35875 - 0.48829 * std::cos(u) + 0.14128 * std::cos(2 * u) - 0.01168 * std::cos(3 * u);
    const std::complex<double> y = std::polar(w, 2 * kPi * x[k]);
    const double a = 2 * kPi * f_hz * k / fs_hz;
    y0 += y;
    yp += y * std::polar(1.0, -a);
    ym += y * std::polar(1.0, a);
  }
  return 10 * std::log10(std::max(std::norm(yp), std::norm(ym)) / std::norm(y0));
}
