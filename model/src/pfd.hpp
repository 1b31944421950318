// pfd.hpp - tri-state PFD (blocks/pfd.sp) with its measured reset pulses.
// A ref edge sets up, an fb edge sets dn; once both are set at t_both, up ends at t_both + pfd_reset_up_s and dn
// at t_both + pfd_reset_dn_s (the pulses the pfdcp bench measures with both inputs together). Until both have
// ended the flops are held in reset and further edges are lost. rstb low holds both off.
#pragma once
#include <limits>

class Pfd {
 public:
  Pfd(double reset_up_s, double reset_dn_s) : reset_up_s(reset_up_s), reset_dn_s(reset_dn_s) {}
  static constexpr double kNever = std::numeric_limits<double>::infinity();

  void ref_edge(double t_s) {
    if (!rstb || in_reset()) return;
    up = true;
    if (dn) start_reset(t_s);
  }
  void fb_edge(double t_s) {
    if (!rstb || in_reset()) return;
    dn = true;
    if (up) start_reset(t_s);
  }
  void up_end() { up = false; up_end_s = kNever; }
  void dn_end() { dn = false; dn_end_s = kNever; }
  void set_rstb(bool level) {
    rstb = level;
    if (!rstb) { up = dn = false; up_end_s = dn_end_s = kNever; }
  }
  bool in_reset() const { return up_end_s != kNever || dn_end_s != kNever; }

  double reset_up_s, reset_dn_s;
  bool up = false, dn = false, rstb = false;
  double up_end_s = kNever, dn_end_s = kNever;

 private:
  void start_reset(double t_s) { up_end_s = t_s + reset_up_s; dn_end_s = t_s + reset_dn_s; }
};
