// loop.cpp - the event loop (loop.hpp).
#include "loop.hpp"

#include <algorithm>
#include <stdexcept>

Loop::Loop(const Char& c, Ctrl& ctl)
    : chr(c),
      ctrl(ctl),
      ref(c.need("f_ref_hz")),
      pfd(c.need("pfd_reset_up_s"), c.need("pfd_reset_dn_s"),
          c.get("lockdisc_threshold_s", kLockdiscThresholdDesignS)),   // the lockdisc bench's, else designed
      cp(c),
      lf(c.need("lf_r1_ohm"), c.need("lf_c1_f"), c.need("lf_c2_f"), c.need("lf_r3_ohm"),
         c.need("lf_c3_f") + c.need("vco_cvar_f")),          // C3 plus the varactors at vtune
      vco(c),
      mmd(static_cast<int>(c.need("carry_latency_cycles")), c.get("mmd_restart_cycles", 0.0)),
      dtc(c),
      div_delay_s(c.need("div_delay_s")),
      ckvco_delay_s(c.need("ckvco_delay_s")) {
  pins_ = ctrl.pins();
  pfd.set_rstb(pins_.en && pins_.rstb);
  vco.select(pins_.band);
  lf.set_hold(cp.holds(pins_.hold) ? cp.r_out_ohm(pins_.hold) : 0, cp.holds(pins_.hold) ? cp.tap_v(pins_.hold) : 0);
  if (!pins_.mmd_rst) mmd.release(vco.phase_cyc, pins_.p);
  update_pump();
}

// the discriminator's verdict to the logic when it changes (after the clock edge of the event that made it: the
// cell's flop answers after the PFD's second edge)
void Loop::update_wide() {
  if (pfd.wide == wide_in_) return;
  wide_in_ = pfd.wide;
  ctrl.pfd_wide(wide_in_);
}

void Loop::update_pump() {
  i_pump_a_ = pins_.en ? cp.i_a(pfd.up, pfd.dn, pins_.icp, lf.vctrl_v()) : 0.0;
}

void Loop::apply_pins() {
  const CtrlPins n = ctrl.pins();
  if (n.en != pins_.en || n.rstb != pins_.rstb) pfd.set_rstb(n.en && n.rstb);
  if (n.band != pins_.band) vco.select(n.band);
  if (n.hold != pins_.hold) {
    const bool h = cp.holds(n.hold);
    lf.set_hold(h ? cp.r_out_ohm(n.hold) : 0, h ? cp.tap_v(n.hold) : 0);
  }
  bool released = false;
  if (n.mmd_rst != pins_.mmd_rst) {
    if (n.mmd_rst) {
      mmd.hold();
    } else {
      mmd.release(vco.phase_cyc, n.p);
      released = true;
    }
  } else if (n.p != pins_.p && !mmd.held) {
    mmd.p_changed(n.p);
  }
  pins_ = n;
  if (released) {   // the release is divider edge 0: its crossing lies just behind (or at) the present phase
    const double c0 = mmd.start_cyc();
    divider_edge(c0, t_s_ - (vco.phase_cyc - c0) / vco_f_hz());
  }
  update_pump();
  update_wide();
}

void Loop::refresh_pins() { apply_pins(); }

void Loop::reset(bool asserted) {
  ctrl.rst_n(!asserted);
  apply_pins();
}

void Loop::restart_ref(double t_first_s) {
  if (t_first_s < t_s_) throw std::invalid_argument("restart_ref: first edge in the past");
  ref.t0_s = t_first_s;
  ref.k_step = LONG_MAX;
  k_ref_ = 0;
}

void Loop::advance(double dt_s, double dphi_cyc) {
  lf.advance(dt_s, i_pump_a_);
  vco.phase_cyc += dphi_cyc;
  t_s_ += dt_s;
}

void Loop::handle_ref_rise() {
  const long k = k_ref_++;
  ref_fall_s_ = ref.fall_s(k);
  pfd.ref_edge(t_s_);
  ctrl.clk_ref(true);
  apply_pins();
  if (pins_.mmd_rst) {   // give the logic ck_vco for a few VCO periods: it releases mmd_rst on one of them
    ck_next_cyc_ = std::floor(2 * vco.phase_cyc) / 2 + 0.5;
    ck_until_cyc_ = vco.phase_cyc + kCkVcoPeriods;
  }
  ++ref_edges_;
  if (on_ref_edge) on_ref_edge(k, t_s_);
}

// One divider edge at crossing cross_cyc (time t_cross_s): div_rt div_delay_s later (not before now: edge 0's
// crossing may lie behind the release); the DTC's phase 1 from the first ck_vco fall (a crossing +
// ckvco_delay_s) after div_rt to the next, as blocks/dtc.sp's gated clock does.
void Loop::divider_edge(double cross_cyc, double t_cross_s) {
  const double f = vco_f_hz();
  const double t_divrt = std::max(t_s_, t_cross_s + div_delay_s);
  timed_.push({t_divrt, Kind::kDivRt});
  if (pins_.en && pins_.dtc_en) {
    const double m1 = std::floor(cross_cyc + (t_divrt - t_cross_s - ckvco_delay_s) * f) + 1;
    if (m1 > vco.phase_cyc) {
      dtc_m1_ = m1;
    } else {                   // that crossing has passed, its ck_vco fall has not
      dtc_t1_s_ = t_cross_s + (m1 - cross_cyc) / f + ckvco_delay_s;
      dtc_m1_ = kNone;
    }
    dtc_m2_ = m1 + 1;
    dtc_e_ = pins_.e;          // replaced at div_rt, where the DTC's latch closes
  }
  div_edge_cyc_ = cross_cyc;
  if (on_div_edge) on_div_edge(t_cross_s);
}

void Loop::on_crossing() {
  const double ph = vco.phase_cyc;
  const double t = t_s_;
  if (!mmd.held && mmd.next_edge_cyc() <= ph) {
    // the divider's count is complete
    mmd.edge(pins_.p);
    divider_edge(ph, t);
  }
  if (dtc_m1_ <= ph) {
    dtc_t1_s_ = t + ckvco_delay_s;
    dtc_m1_ = kNone;
  }
  if (dtc_m2_ <= ph) {
    const double t2 = t + ckvco_delay_s;
    timed_.push({dtc.fb_s(dtc_e_, dtc_t1_s_, t2), Kind::kFbRise});
    dtc_m2_ = kNone;
  }
  if (ck_next_cyc_ <= ph) {
    const bool falling = ck_next_cyc_ == std::floor(ck_next_cyc_);   // falling edge of ck_vco at a rising crossing
    timed_.push({t + ckvco_delay_s, falling ? Kind::kCkVcoFall : Kind::kCkVcoRise});
    ck_next_cyc_ += 0.5;
    if (ck_next_cyc_ > ck_until_cyc_) ck_next_cyc_ = kNone;
  }
}

bool Loop::step(double t_end_s) {
  // earliest timed event
  double t_ev = std::min({ref.rise_s(k_ref_), ref_fall_s_, pfd.up_end_s, pfd.dn_end_s, t_end_s});
  if (!timed_.empty()) t_ev = std::min(t_ev, timed_.top().t_s);
  // earliest VCO crossing waited for
  double target = std::min({mmd.held ? kNone : mmd.next_edge_cyc(), dtc_m1_, dtc_m2_, ck_next_cyc_});
  auto vtune_at = [this](double tau) { return tuning_v(lf.vtune_after_v(tau, i_pump_a_)); };
  const double dt = t_ev - t_s_;
  const double dphi = vco.cycles(dt, vtune_at);
  if (target < kNone && vco.phase_cyc + dphi >= target) {
    const double dtx = vco.time_for(target - vco.phase_cyc, vtune_at);
    advance(dtx, 0.0);
    vco.phase_cyc = target;
    on_crossing();
    return true;
  }
  advance(dt, dphi);
  if (t_ev == t_end_s) {
    const bool other = t_ev == ref.rise_s(k_ref_) || t_ev == ref_fall_s_ || t_ev == pfd.up_end_s ||
                       t_ev == pfd.dn_end_s || (!timed_.empty() && t_ev == timed_.top().t_s);
    if (!other) return false;
  }
  if (t_ev == ref.rise_s(k_ref_)) {
    handle_ref_rise();
    if (stop_refs_ > 0 && --stop_refs_ == 0) return false;
  } else if (t_ev == ref_fall_s_) {
    ref_fall_s_ = kNone;
    ctrl.clk_ref(false);
    apply_pins();
  } else if (t_ev == pfd.up_end_s) {
    pfd.up_end();
  } else if (t_ev == pfd.dn_end_s) {
    pfd.dn_end();
  } else {
    const Timed ev = timed_.top();
    timed_.pop();
    switch (ev.kind) {
      case Kind::kDivRt:
        dtc_e_ = pins_.e;
        break;
      case Kind::kFbRise:
        pfd.fb_edge(t_s_);
        ctrl.clk_fb(true);
        apply_pins();
        timed_.push({t_s_ + kFbHighS, Kind::kFbFall});
        if (on_fb_edge) on_fb_edge(t_s_);
        break;
      case Kind::kFbFall:
        ctrl.clk_fb(false);
        apply_pins();
        break;
      case Kind::kCkVcoRise:
      case Kind::kCkVcoFall:
        ctrl.ck_vco(ev.kind == Kind::kCkVcoRise);
        apply_pins();
        break;
    }
  }
  update_pump();
  update_wide();
  return true;
}

void Loop::run_until(double t_s) {
  while (t_s_ < t_s && step(t_s)) {
  }
}

void Loop::run_ref_edges(long n) {
  if (n <= 0) return;
  stop_refs_ = n;
  while (step(kNone)) {
  }
  stop_refs_ = -1;
}

void Loop::apb_write(uint8_t addr, uint32_t data) {
  if (!ctrl.has_apb()) throw std::runtime_error(ctrl.name() + ": no APB");
  ctrl.apb_in(true, false, true, addr, data);    // setup phase: one clk_ref edge
  run_ref_edges(1);
  ctrl.apb_in(true, true, true, addr, data);     // access phase: until pready at an edge
  for (int i = 0; i < 16; ++i) {
    const bool ready = ctrl.pready();
    run_ref_edges(1);
    if (ready) {
      ctrl.apb_in(false, false, false, 0, 0);
      apply_pins();
      return;
    }
  }
  throw std::runtime_error("apb_write: no pready in 16 cycles");
}

uint32_t Loop::apb_read(uint8_t addr) {
  if (!ctrl.has_apb()) throw std::runtime_error(ctrl.name() + ": no APB");
  ctrl.apb_in(true, false, false, addr, 0);
  run_ref_edges(1);
  ctrl.apb_in(true, true, false, addr, 0);
  for (int i = 0; i < 16; ++i) {
    const bool ready = ctrl.pready();
    const uint32_t data = ctrl.prdata();         // sampled by the edge that ends the transfer
    run_ref_edges(1);
    if (ready) {
      ctrl.apb_in(false, false, false, 0, 0);
      apply_pins();
      return data;
    }
  }
  throw std::runtime_error("apb_read: no pready in 16 cycles");
}
