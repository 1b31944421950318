// interp.hpp - monotone cubic interpolation of a measured curve (Fritsch-Carlson PCHIP).
// Inside the measured points it keeps their order (no overshoot between points), so a tuning curve
// stays monotonic and its slope (Kvco) is continuous; outside them it continues along the end slope.
#pragma once
#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <vector>

class Pchip {
 public:
  Pchip() = default;
  Pchip(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    const size_t n = x_.size();
    if (n < 2 || y_.size() != n) throw std::invalid_argument("Pchip: at least two points");
    std::vector<double> h(n - 1), s(n - 1);
    for (size_t i = 0; i + 1 < n; ++i) {
      h[i] = x_[i + 1] - x_[i];
      if (!(h[i] > 0)) throw std::invalid_argument("Pchip: x not increasing");
      s[i] = (y_[i + 1] - y_[i]) / h[i];
    }
    d_.assign(n, 0.0);
    d_[0] = s[0];
    d_[n - 1] = s[n - 2];
    for (size_t i = 1; i + 1 < n; ++i) {
      // weighted harmonic mean of the two secants; zero at a local extremum (keeps monotonicity)
      if (s[i - 1] * s[i] <= 0) continue;
      const double w1 = 2 * h[i] + h[i - 1], w2 = h[i] + 2 * h[i - 1];
      d_[i] = (w1 + w2) / (w1 / s[i - 1] + w2 / s[i]);
    }
  }

  double operator()(double x) const { return eval(x, false); }
  double slope(double x) const { return eval(x, true); }
  double x_min() const { return x_.front(); }
  double x_max() const { return x_.back(); }

 private:
  double eval(double x, bool deriv) const {
    if (x <= x_.front()) return deriv ? d_.front() : y_.front() + d_.front() * (x - x_.front());
    if (x >= x_.back()) return deriv ? d_.back() : y_.back() + d_.back() * (x - x_.back());
    const size_t i = std::upper_bound(x_.begin(), x_.end(), x) - x_.begin() - 1;
    const double h = x_[i + 1] - x_[i], t = (x - x_[i]) / h;
    const double y0 = y_[i], y1 = y_[i + 1], m0 = d_[i] * h, m1 = d_[i + 1] * h;
    if (deriv) {
      const double t2 = t * t;
      return ((6 * t2 - 6 * t) * y0 + (3 * t2 - 4 * t + 1) * m0 + (-6 * t2 + 6 * t) * y1 + (3 * t2 - 2 * t) * m1) / h;
    }
    const double t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y0 + (t3 - 2 * t2 + t) * m0 + (-2 * t3 + 3 * t2) * y1 + (t3 - t2) * m1;
  }
  std::vector<double> x_, y_, d_;
};
