// ref.hpp - the 100 MHz reference (the PFD's ref and the logic's clk_ref).
// Rising edge k at t0 + k/f_ref, moved late by step_s from edge k_step on (a phase step); falling edges half a
// period after each rising edge.
#pragma once
#include <climits>

class Ref {
 public:
  explicit Ref(double f_ref_hz, double t0_s = 0) : f_ref_hz(f_ref_hz), t0_s(t0_s) {}
  double rise_s(long k) const { return t0_s + k / f_ref_hz + (k >= k_step ? step_s : 0.0); }
  double fall_s(long k) const { return rise_s(k) + 0.5 / f_ref_hz; }
  void step_from(long k, double late_s) { k_step = k; step_s = late_s; }

  double f_ref_hz, t0_s;
  long k_step = LONG_MAX;
  double step_s = 0;
};
