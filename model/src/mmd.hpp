// mmd.hpp - the divider chain (blocks/mmd.sp: 4 x div23 and retime) as a counter of VCO rising crossings.
// A divider cycle counts 16 + p VCO cycles; its last crossing makes div_rt (div_delay_s later). p is the
// logic's at the measured carry latency L (the mmd bench's carry_latency_cycles): the count of the cycle
// started at divider edge k is
//   L = 1: 16 + p as it stands late in that cycle (the chain reads p late: the carry computed on fb just after
//          edge k lengthens the running cycle);
//   L >= 2: 16 + p as it stood at divider edge k - (L - 2).
// mmd_rst holds the chain; its release is divider edge 0 (blocks/retime.sp, div23.sp: the reset state is a
// cycle's end with div_rt held low, so the first phase b after the release makes an ordinary edge): edge 0 is
// the crossing before the release, plus restart_cycles (scalars.txt mmd_restart_cycles, 0 when absent), and
// cycle 1 counts 16 + p, p as it stands at the release.
// Loop emits edge 0's events (div_rt, the DTC's conversion) at the release. The mmd bench measures edge 0's
// div_rt 0.45 T after a release 0.25 T after a crossing (tt), edge 1's 24.52 T at p = 8: here 0.50 and 24.50 T
// with tests/cases/tt's div_delay_s (0.745 T after the crossing).
#pragma once
#include <cmath>
#include <deque>

class Mmd {
 public:
  Mmd(int carry_latency, double restart_cycles) : latency_(carry_latency), restart_cycles_(restart_cycles) {}

  void hold() { held = true; }
  void release(double phase_cyc, int p) {
    held = false;
    start_cyc_ = std::floor(phase_cyc) + restart_cycles_;
    seen_.assign(latency_ > 1 ? latency_ - 1 : 1, p);
    count_ = 16 + p;
  }
  void p_changed(int p) {
    if (latency_ == 1) count_ = 16 + p;
  }
  // the crossing that ends the running cycle has been reached; p is the logic's p at this edge
  void edge(int p) {
    start_cyc_ += count_;
    if (latency_ == 1) {
      count_ = 16 + p;
    } else {
      seen_.push_back(p);
      while (static_cast<int>(seen_.size()) > latency_ - 1) seen_.pop_front();
      count_ = 16 + seen_.front();
    }
  }
  double next_edge_cyc() const { return start_cyc_ + count_; }
  double start_cyc() const { return start_cyc_; }     // the running cycle's first crossing (after release: edge 0)
  int count() const { return count_; }

  bool held = true;

 private:
  int latency_;
  double restart_cycles_;
  double start_cyc_ = 0;
  int count_ = 24;
  std::deque<int> seen_;
};
