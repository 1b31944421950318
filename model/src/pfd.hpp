// pfd.hpp - tri-state PFD (blocks/pfd.sp) with its measured reset pulses, and the width discriminator behind it
// (blocks/lockdisc.sp).
// A ref edge sets up, an fb edge sets dn; once both are set at t_both, up ends at t_both + pfd_reset_up_s and dn
// at t_both + pfd_reset_dn_s (the pulses the pfdcp bench measures with both inputs together). Until both have
// ended the flops are held in reset and further edges are lost. rstb low holds both off.
// The discriminator: up XOR dn lasts from the first edge of a cycle to the second (the reset's overlap is not in
// it); at the second edge its flop takes
//   wide = (t_both - t_first_s) > threshold_s
// and holds it to the next cycle's second edge; rstb low clears it.
#pragma once
#include <limits>

// The discriminator's designed threshold (blocks/lockdisc.sp, 0.69 RC of its timing node): the model's value when
// the characterisation has no lockdisc_threshold_s (the lockdisc bench's threshold_ps at that corner).
constexpr double kLockdiscThresholdDesignS = 400e-12;

class Pfd {
 public:
  Pfd(double reset_up_s, double reset_dn_s, double wide_threshold_s = kLockdiscThresholdDesignS)
      : reset_up_s(reset_up_s), reset_dn_s(reset_dn_s), wide_threshold_s(wide_threshold_s) {}
  static constexpr double kNever = std::numeric_limits<double>::infinity();

  void ref_edge(double t_s) {
    if (!rstb || in_reset()) return;
    if (!up && !dn) t_first_s = t_s;
    up = true;
    if (dn) start_reset(t_s);
  }
  void fb_edge(double t_s) {
    if (!rstb || in_reset()) return;
    if (!up && !dn) t_first_s = t_s;
    dn = true;
    if (up) start_reset(t_s);
  }
  void up_end() { up = false; up_end_s = kNever; }
  void dn_end() { dn = false; dn_end_s = kNever; }
  void set_rstb(bool level) {
    rstb = level;
    if (!rstb) { up = dn = false; up_end_s = dn_end_s = kNever; wide = false; }
  }
  bool in_reset() const { return up_end_s != kNever || dn_end_s != kNever; }

  double reset_up_s, reset_dn_s;
  double wide_threshold_s;
  bool up = false, dn = false, rstb = false;
  bool wide = false;                 // the discriminator's verdict on the last cycle with both edges
  double last_width_s = 0;           // that cycle's up XOR dn
  double up_end_s = kNever, dn_end_s = kNever;

 private:
  void start_reset(double t_s) {
    up_end_s = t_s + reset_up_s;
    dn_end_s = t_s + reset_dn_s;
    last_width_s = t_s - t_first_s;
    wide = last_width_s > wide_threshold_s;
  }
  double t_first_s = 0;
};
