// lf.cpp - the loop filter's exact solution between events (see lf.hpp).
#include "lf.hpp"

#include <cmath>
#include <stdexcept>

namespace {

// Cyclic Jacobi rotations of a symmetric 3x3 matrix: a -> diagonal, v holds the eigenvectors as columns.
void jacobi3(std::array<std::array<double, 3>, 3>& a, std::array<std::array<double, 3>, 3>& v) {
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j) v[i][j] = i == j;
  for (int sweep = 0; sweep < 50; ++sweep) {
    double off = std::fabs(a[0][1]) + std::fabs(a[0][2]) + std::fabs(a[1][2]);
    double diag = std::fabs(a[0][0]) + std::fabs(a[1][1]) + std::fabs(a[2][2]);
    if (off <= 1e-300 || off < 1e-17 * diag) return;
    for (int p = 0; p < 2; ++p)
      for (int q = p + 1; q < 3; ++q) {
        if (a[p][q] == 0) continue;
        const double theta = (a[q][q] - a[p][p]) / (2 * a[p][q]);
        const double t = (theta >= 0 ? 1 : -1) / (std::fabs(theta) + std::sqrt(theta * theta + 1));
        const double c = 1 / std::sqrt(t * t + 1), s = t * c;
        for (int k = 0; k < 3; ++k) {   // a = J^T a J
          const double akp = a[k][p], akq = a[k][q];
          a[k][p] = c * akp - s * akq;
          a[k][q] = s * akp + c * akq;
        }
        for (int k = 0; k < 3; ++k) {
          const double apk = a[p][k], aqk = a[q][k];
          a[p][k] = c * apk - s * aqk;
          a[q][k] = s * apk + c * aqk;
        }
        for (int k = 0; k < 3; ++k) {
          const double vkp = v[k][p], vkq = v[k][q];
          v[k][p] = c * vkp - s * vkq;
          v[k][q] = s * vkp + c * vkq;
        }
      }
  }
}

// (1 - exp(-lambda t))/lambda, which is t when lambda = 0
double phi1(double lambda, double t) {
  const double x = lambda * t;
  return std::fabs(x) < 1e-12 ? t * (1 - x / 2) : -std::expm1(-x) / lambda;
}

}  // namespace

Lf::Lf(double r1, double c1, double c2, double r3, double c3t)
    : r1_ohm(r1), c1_f(c1), c2_f(c2), r3_ohm(r3), c3t_f(c3t) {
  if (!(r1 > 0 && c1 > 0 && c2 > 0 && r3 > 0 && c3t > 0)) throw std::invalid_argument("Lf: elements must be positive");
  c_ = {c2, c1, c3t};
  decompose();
}

void Lf::decompose() {
  const double g1 = 1 / r1_ohm, g3 = 1 / r3_ohm, gh = r_hold_ohm_ > 0 ? 1 / r_hold_ohm_ : 0.0;
  const std::array<std::array<double, 3>, 3> g = {{{g1 + g3 + gh, -g1, -g3}, {-g1, g1, 0}, {-g3, 0, g3}}};
  std::array<std::array<double, 3>, 3> s{};
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j) s[i][j] = g[i][j] / std::sqrt(c_[i] * c_[j]);
  jacobi3(s, q_);
  for (int i = 0; i < 3; ++i) {
    lambda_[i] = std::max(0.0, s[i][i]);   // S is positive semidefinite: a tiny negative is rounding
    b_[i] = q_[0][i] / std::sqrt(c_[0]);   // b = Q^T C^(-1/2) e0
  }
}

std::array<double, 3> Lf::x() const {
  std::array<double, 3> x{};
  for (int n = 0; n < 3; ++n) {
    double y = 0;
    for (int i = 0; i < 3; ++i) y += q_[n][i] * z_[i];
    x[n] = y / std::sqrt(c_[n]);
  }
  return x;
}

void Lf::set_x(const std::array<double, 3>& x) {
  for (int i = 0; i < 3; ++i) {
    double z = 0;
    for (int n = 0; n < 3; ++n) z += q_[n][i] * std::sqrt(c_[n]) * x[n];
    z_[i] = z;
  }
}

void Lf::set_hold(double r_out_ohm, double v_tap_v) {
  const auto keep = x();
  r_hold_ohm_ = r_out_ohm > 0 ? r_out_ohm : 0.0;
  v_tap_v_ = v_tap_v;
  decompose();
  set_x(keep);
}

void Lf::set_all_v(double v) { set_x({v, v, v}); }

void Lf::advance(double dt_s, double i_a) {
  const double u = i_a + (r_hold_ohm_ > 0 ? v_tap_v_ / r_hold_ohm_ : 0.0);
  for (int i = 0; i < 3; ++i) z_[i] = std::exp(-lambda_[i] * dt_s) * z_[i] + b_[i] * u * phi1(lambda_[i], dt_s);
}

double Lf::vtune_after_v(double dt_s, double i_a) const {
  const double u = i_a + (r_hold_ohm_ > 0 ? v_tap_v_ / r_hold_ohm_ : 0.0);
  double y = 0;
  for (int i = 0; i < 3; ++i)
    y += q_[2][i] * (std::exp(-lambda_[i] * dt_s) * z_[i] + b_[i] * u * phi1(lambda_[i], dt_s));
  return y / std::sqrt(c_[2]);
}

double Lf::vctrl_v() const { return x()[0]; }
double Lf::v1_v() const { return x()[1]; }
double Lf::vtune_v() const { return x()[2]; }

std::array<Lf::Mode, 3> Lf::charge_response() const {
  Lf open(r1_ohm, c1_f, c2_f, r3_ohm, c3t_f);   // no hold
  std::array<Mode, 3> m{};
  // a unit charge on vctrl sets z(0+) = b; vtune = sum_i q[2][i] z_i / sqrt(C3t)
  for (int i = 0; i < 3; ++i) m[i] = {open.q_[2][i] * open.b_[i] / std::sqrt(open.c_[2]), open.lambda_[i]};
  return m;
}
