// lf.hpp - the loop filter (blocks/lf.sp): C2 || (R1 + C1) at vctrl, R3 to vtune, C3t = C3 + varactors at vtune.
// Nodal equations with the pump current i_a into vctrl and, while the pump holds, a tap v_tap through r_out:
//   C2 dvctrl/dt = i_a - (vctrl - v1)/R1 - (vctrl - vtune)/R3 - (vctrl - v_tap)/r_out
//   C1 dv1/dt    = (vctrl - v1)/R1
//   C3t dvtune/dt = (vctrl - vtune)/R3
// i.e. C x' = -G x + e0 u with u = i_a + v_tap/r_out. With y = C^(1/2) x the matrix S = C^(-1/2) G C^(-1/2) is
// symmetric; S = Q diag(lambda) Q^T, and in modes z = Q^T y each obeys z' = -lambda z + b u, b = Q^T C^(-1/2) e0.
// Between events u is constant, so each mode advances exactly:
//   z(t) = exp(-lambda t) z(0) + b u (1 - exp(-lambda t))/lambda        (b u t when lambda = 0)
#pragma once
#include <array>

class Lf {
 public:
  Lf(double r1_ohm, double c1_f, double c2_f, double r3_ohm, double c3t_f);

  void set_hold(double r_out_ohm, double v_tap_v);   // r_out_ohm <= 0: no hold
  void set_all_v(double v);                          // every capacitor at v (a start near lock)
  void advance(double dt_s, double i_a);             // exact, pump current i_a constant over dt_s
  double vtune_after_v(double dt_s, double i_a) const;   // vtune dt_s ahead, state unchanged
  double vctrl_v() const;
  double v1_v() const;
  double vtune_v() const;

  // vtune's response to a unit charge put on vctrl at t = 0 (no hold): sum of a_i exp(-rate_i t), V/C
  struct Mode { double a_v_per_c, rate_per_s; };
  std::array<Mode, 3> charge_response() const;

  double r1_ohm, c1_f, c2_f, r3_ohm, c3t_f;

 private:
  void decompose();
  std::array<double, 3> x() const;                   // node voltages from the modes
  void set_x(const std::array<double, 3>& x);
  double r_hold_ohm_ = 0, v_tap_v_ = 0;
  std::array<double, 3> c_{};                        // C2, C1, C3t
  std::array<double, 3> lambda_{}, b_{};
  std::array<std::array<double, 3>, 3> q_{};         // columns: eigenvectors of S
  std::array<double, 3> z_{};
};
