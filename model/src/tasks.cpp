// tasks.cpp - the model's tasks (tasks.hpp). Each starts its own loop(s); nothing is shared between tasks.
#include "tasks.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <memory>
#include <stdexcept>

#include "char.hpp"
#include "ctrl.hpp"
#include "linear.hpp"
#include "loop.hpp"
#include "plan.hpp"
#include "bench.hpp"
#include "spectrum.hpp"

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

void figure(const std::string& name, double v) {
  if (!std::isfinite(v)) throw std::runtime_error(name + " was not computed");
  std::printf("%s = %.6g\n", name.c_str(), v);
}

IcpTable table_of(const Options& o) {
  return IcpTable::load(o.icp_table.empty() ? IcpTable::default_path() : o.icp_table);
}

Lf lf_of(const Char& c) {
  return Lf(c.need("lf_r1_ohm"), c.need("lf_c1_f"), c.need("lf_c2_f"), c.need("lf_r3_ohm"),
            c.need("lf_c3_f") + c.need("vco_cvar_f"));
}

// Delay from the VCO crossing that the fb edge samples (the one ending the DTC's phase 1) to the charge:
// ck_vco's delay, the DTC's ramp and comparator (its delay less phase 1, at mid code) and half the PFD pulse.
double loop_delay_s(const Char& c, const Dtc& dtc, double f_hz) {
  const double t = 1 / f_hz;
  return c.need("ckvco_delay_s") + (dtc.delay_s(128, t) - t) + 0.25 * (c.need("pfd_reset_up_s") + c.need("pfd_reset_dn_s"));
}

struct Plan {
  uint32_t fcw;
  double f_hz;
  int band, icp;
};

Plan plan_of(const Char& c, const Options& o, double default_mhz) {
  const double mhz = o.channel_mhz > 0 ? o.channel_mhz : default_mhz;
  if (!(mhz > 0)) throw std::invalid_argument("--channel MHZ needed");
  Plan p;
  const double f_ref = c.need("f_ref_hz");
  p.fcw = fcw_for(mhz * 1e6, f_ref);
  p.f_hz = fcw_f_hz(p.fcw, f_ref);
  Vco vco(c);
  Cp cp(c);
  if (o.band >= 0) {
    p.band = o.band;
  } else {
    for (int b = 0; b < 16; ++b)
      if (!vco.has_band(b)) {   // a seeded folder holds the channel's band only: the one that reaches it
        for (int k = 0; k < 16; ++k)
          if (vco.has_band(k) && std::isfinite(lock_vtune(vco, k, p.f_hz, c.vdd_v()))) { p.band = k; goto have_band; }
        throw std::runtime_error("no characterised band reaches the channel");
      }
    p.band = band_by_rule(vco, cp, p.f_hz);
    if (p.band < 0) throw std::runtime_error("no band passes the window test at " + std::to_string(mhz) + " MHz (band_err)");
  }
have_band:
  p.icp = o.icp >= 0 ? o.icp : table_of(o).code(p.band, p.fcw);
  return p;
}

void need_mango_ctrl(const char* task) {
  if (!mango_ctrl_built())
    throw std::runtime_error(std::string(task) +
                             " needs the Verilated mango_ctrl (search, sequencer, lock detect), which is not merged "
                             "into this tree yet; no figure is printed");
}

}  // namespace

// ---------------------------------------------------------------------------------------------------------------
int task_lock_time(const Options& o) {
  read_char(o.char_dir).require_all_bands_and_codes();
  need_mango_ctrl("lock_time");
  return 1;
}

// ---------------------------------------------------------------------------------------------------------------
int task_loopgain(const Options& o) {
  const Char c = read_char(o.char_dir);
  c.require_all_bands_and_codes();
  const IcpTable table = table_of(o);
  const Vco vco(c);
  const Cp cp(c);
  const Dtc dtc(c);
  const Lf lf = lf_of(c);
  const double f_ref = c.need("f_ref_hz"), vdd = c.vdd_v();
  std::fprintf(stderr, "loopgain: lock points from the search rule on the tuning table (stand-in for mango_ctrl's search)\n");
  struct Point { int band; double f_hz, v; bool grid; };
  std::vector<Point> pts;
  std::array<bool, 16> used{};
  for (double f : channel_grid_hz()) {
    const double fx = fcw_f_hz(fcw_for(f, f_ref), f_ref);
    const int b = band_by_rule(vco, cp, fx);
    if (b < 0) throw std::runtime_error("channel " + std::to_string(f / 1e6) + " MHz: no band (band_err)");
    pts.push_back({b, fx, lock_vtune(vco, b, fx, vdd), true});
    used[b] = true;
  }
  for (int b = 0; b < 16; ++b)
    if (!used[b]) pts.push_back({b, vco.f_band_hz(b, 0.5 * vdd), 0.5 * vdd, false});
  double bw_min = 1e99, bw_max = 0, pm_min = 1e99;
  std::fprintf(stderr, "band  f_MHz     vtune_V  Kvco_MHz/V  N        code  Icp_uA  delay_ns  fc_MHz  bw_MHz  pm_deg\n");
  for (const Point& p : pts) {
    const uint32_t fcw = fcw_for(p.f_hz, f_ref);
    const int code = table.code(p.band, fcw);
    const double icp = cp.icp_a(code, p.v), kvco = vco.kvco_hz_v(p.band, p.v), n = p.f_hz / f_ref;
    const double tau = loop_delay_s(c, dtc, p.f_hz);
    const LinearLoop ll(lf, icp, kvco, n, f_ref, tau);
    const double fc = ll.crossover_hz(), bw = ll.bw_hz(), pm = ll.pm_deg();
    bw_min = std::min(bw_min, bw);
    bw_max = std::max(bw_max, bw);
    pm_min = std::min(pm_min, pm);
    std::fprintf(stderr, "%4d  %8.3f  %7.4f  %10.2f  %7.4f  %4d  %6.1f  %8.3f  %6.3f  %6.3f  %6.2f%s\n", p.band,
                 p.f_hz / 1e6, p.v, kvco / 1e6, n, code, icp * 1e6, tau * 1e9, fc / 1e6, bw / 1e6, pm,
                 p.grid ? "" : "  (no channel: 0.5 VDD)");
  }
  figure("bw_min_mhz", bw_min / 1e6);
  figure("bw_max_mhz", bw_max / 1e6);
  figure("pm_min_deg", pm_min);
  return 0;
}

// ---------------------------------------------------------------------------------------------------------------
int task_spur(const Options& o) {
  const Char c = read_char(o.char_dir);
  const Plan p = plan_of(c, o, 2400.39);
  const double f_ref = c.need("f_ref_hz");
  const bool dtc_on = o.dtc != 0;
  const double f_frac = ((p.fcw & 0xFFFF) + 0.5) / 65536.0 * f_ref;   // the dither's mean included
  const long n_rec = std::max(4096L, static_cast<long>(std::ceil(16 * f_ref / f_frac)));
  if (n_rec > 400000) throw std::runtime_error("fractional offset too small for a record of 16 periods");
  auto b = near_lock(c, p.fcw, p.band, p.icp, dtc_on);
  Loop& l = *b->loop;
  l.run_until(b->t_start_s + 10e-6);          // settle
  b->edges.clear();
  l.run_ref_edges(n_rec);
  const SpurResult s = frac_spur(b->edges, f_frac, f_ref);
  std::fprintf(stderr, "spur: %.5f MHz, band %d, pump code %d, DTC %s, %ld reference cycles after 10 us\n",
               p.f_hz / 1e6, p.band, p.icp, dtc_on ? "on" : "off", n_rec);
  figure("frac_spur_dbc", s.dbc);
  figure("frac_spur_offset_khz", s.offset_hz / 1e3);
  return 0;
}

// ---------------------------------------------------------------------------------------------------------------
int task_step(const Options& o) {
  const Char c = read_char(o.char_dir);
  const Plan p = plan_of(c, o, 2441.7);
  const double settle_s = 6e-6, response_s = 0.6e-6, step_ps = 50, late_ps = 100;
  // 1. the settle run's case: a 50 ps reference step from lock; figures as benches/loop.py computes them
  double peak_ps = -1e99, peak_ns = 0, settle_ns = 0, base_ps = 0;
  {
    auto b = near_lock(c, p.fcw, p.band, p.icp, true);
    Loop& l = *b->loop;
    l.run_until(b->t_start_s + settle_s);
    const long k = l.next_ref_index();
    const double t_step = l.ref.rise_s(k);
    l.ref.step_from(k, step_ps * 1e-12);
    l.run_until(t_step + response_s + 20e-9);
    const auto pe = phase_errors(b->edges, t_step - 100e-9, t_step + response_s);
    std::vector<double> before;
    std::vector<std::pair<double, double>> resp;
    for (auto& [r, e] : pe) {
      if (r < t_step - 1e-12) before.push_back(e);
      else resp.emplace_back(r - t_step, e);
    }
    if (before.size() < 9 || resp.size() < 50) throw std::runtime_error("step: phase-error record too short");
    for (double e : before) base_ps += e / before.size();
    for (auto& [dt, e] : resp) {
      const double r = step_ps + e - base_ps;
      if (r > peak_ps) { peak_ps = r; peak_ns = dt * 1e9; }
      if (std::fabs(r - step_ps) > 0.1 * step_ps) settle_ns = dt * 1e9;
    }
  }
  // 2. the ten-cycle case: two runs alike up to the first counted edge, the second with the reference 100 ps late
  //    from it on; the planted error at cycle k is (fb - ref) plain less (fb - ref) late
  std::array<std::vector<double>, 2> pe10;
  for (int run = 0; run < 2; ++run) {
    auto b = near_lock(c, p.fcw, p.band, p.icp, true);
    Loop& l = *b->loop;
    l.run_until(b->t_start_s + settle_s);
    const long k = l.next_ref_index();
    const double t0 = l.ref.rise_s(k);
    if (run == 1) l.ref.step_from(k, late_ps * 1e-12);
    l.run_until(t0 + 10.5 / c.need("f_ref_hz"));   // cycles 1-10: reference edges k .. k + 9
    for (auto& [r, e] : phase_errors(b->edges, t0 - 1e-12, t0 + 9.5 / c.need("f_ref_hz"))) pe10[run].push_back(e);
    if (pe10[run].size() != 10) throw std::runtime_error("ten-cycle case: " + std::to_string(pe10[run].size()) + " cycles paired");
  }
  std::vector<double> planted(10);
  for (int i = 0; i < 10; ++i) planted[i] = pe10[0][i] - pe10[1][i];
  std::fprintf(stderr, "step: %.4f MHz, band %d, pump code %d; planted error by cycle (ps):", p.f_hz / 1e6, p.band, p.icp);
  for (double d : planted) std::fprintf(stderr, " %.2f", d);
  std::fprintf(stderr, "\n");
  figure("step_peak_ps", peak_ps);
  figure("step_peak_ns", peak_ns);
  figure("step_settle_ns", settle_ns);
  figure("phase_offset_ps", base_ps);
  figure("diff_drop_ps", planted[0] - planted[9]);
  return 0;
}

// ---------------------------------------------------------------------------------------------------------------
int task_run(const Options& o) {
  const Char c = read_char(o.char_dir);
  const Plan p = plan_of(c, o, -1);
  const double t_run = 20e-6, window = 1e-6;
  std::vector<int> modes = o.dtc < 0 ? std::vector<int>{1, 0} : std::vector<int>{o.dtc};
  std::ofstream trace;
  if (!o.trace.empty()) {
    trace.open(o.trace);
    if (!trace) throw std::runtime_error("cannot write " + o.trace);
    trace << "dtc,t_us,vtune_v,f_mhz,pfd_error_ps\n";
  }
  std::fprintf(stderr, "run: %.5f MHz, band %d, pump code %d (stand-in logic: fixed registers, started near lock)\n",
               p.f_hz / 1e6, p.band, p.icp);
  for (int dtc_on : modes) {
    auto b = near_lock(c, p.fcw, p.band, p.icp, dtc_on);
    Loop& l = *b->loop;
    l.run_until(b->t_start_s + t_run);
    const double t1 = b->t_start_s + t_run, t0 = t1 - window;
    const std::string sfx = dtc_on ? "_dtc_on" : "_dtc_off";
    const double f = mean_f_hz(b->edges, t0, t1);
    const auto pe = phase_errors(b->edges, t0, t1);
    if (pe.size() < 50) throw std::runtime_error("run: fewer than 50 paired edges in the last microsecond");
    double mean = 0, rms = 0, vt = 0;
    for (auto& [r, e] : pe) mean += e / pe.size();
    for (auto& [r, e] : pe) rms += (e - mean) * (e - mean) / pe.size();
    long nv = 0;
    for (size_t k = 0; k < b->edges.ref_s.size(); ++k)
      if (b->edges.ref_s[k] >= t0) { vt += b->edges.ref_vtune_v[k]; ++nv; }
    figure("freq_error_khz" + sfx, (f - p.f_hz) / 1e3);
    figure("pfd_error_rms_ps" + sfx, std::sqrt(rms));
    figure("phase_offset_ps" + sfx, mean);
    figure("vtune_v" + sfx, vt / nv);
    if (trace) {
      const auto all = phase_errors(b->edges, 0, t1);
      size_t j = 0;
      for (size_t k = 1; k < b->edges.ref_s.size(); ++k) {
        const double r = b->edges.ref_s[k];
        while (j < all.size() && all[j].first < r) ++j;
        const double fk = (b->edges.ref_cyc[k] - b->edges.ref_cyc[k - 1]) / (r - b->edges.ref_s[k - 1]);
        trace << dtc_on << "," << (r - b->t_start_s) * 1e6 << "," << b->edges.ref_vtune_v[k] << "," << fk / 1e6 << ","
              << (j < all.size() && all[j].first == r ? all[j].second : kNaN) << "\n";
      }
    }
  }
  figure("band", p.band);
  figure("icp_code", p.icp);
  return 0;
}

// ---------------------------------------------------------------------------------------------------------------
int task_icp_table(const Options& o) {
  const Char c = read_char(o.char_dir);
  c.require_all_bands_and_codes();
  const Vco vco(c);
  const Cp cp(c);
  const Dtc dtc(c);
  const Lf lf = lf_of(c);
  const double f_ref = c.need("f_ref_hz"), vdd = c.vdd_v();
  const double bw_target = 2.0e6;   // the centre of the 1.6-2.4 MHz window
  struct Point { int band; double f_hz, v, kvco, icp_target; uint32_t fcw; bool grid; };
  std::vector<Point> pts;
  std::array<bool, 16> used{};
  for (double f : channel_grid_hz()) {
    const uint32_t fcw = fcw_for(f, f_ref);
    const double fx = fcw_f_hz(fcw, f_ref);
    const int b = band_by_rule(vco, cp, fx);
    if (b < 0) throw std::runtime_error("channel " + std::to_string(f / 1e6) + " MHz: no band (band_err)");
    pts.push_back({b, fx, lock_vtune(vco, b, fx, vdd), 0, 0, fcw, true});
    used[b] = true;
  }
  for (int b = 0; b < 16; ++b)
    if (!used[b]) {
      const double fx = vco.f_band_hz(b, 0.5 * vdd);
      pts.push_back({b, fx, 0.5 * vdd, 0, 0, fcw_for(fx, f_ref), false});
    }
  // each point's pump current for the target bandwidth (bisection; bandwidth rises with Icp)
  for (Point& p : pts) {
    p.kvco = vco.kvco_hz_v(p.band, p.v);
    const double tau = loop_delay_s(c, dtc, p.f_hz);
    double lo = 20e-6, hi = 5e-3;
    for (int i = 0; i < 60; ++i) {
      const double mid = std::sqrt(lo * hi);
      (LinearLoop(lf, mid, p.kvco, p.f_hz / f_ref, f_ref, tau).bw_hz() < bw_target ? lo : hi) = mid;
    }
    p.icp_target = std::sqrt(lo * hi);
  }
  // one CH_TERM for all, one integer entry a band: least worst |ln(Icp / Icp_target)| over every point
  IcpTable best;
  double best_err = 1e99;
  for (int ch = -128; ch <= 127; ++ch) {
    IcpTable t;
    t.ch_term = ch;
    double worst = 0;
    for (int b = 0; b < 16; ++b) {
      int arg = 0;
      double bw = 1e99;
      for (int e = 0; e <= 31; ++e) {
        t.table[b] = e;
        double w = 0;
        for (const Point& p : pts)
          if (p.band == b) w = std::max(w, std::fabs(std::log(cp.icp_a(t.code(b, p.fcw), p.v) / p.icp_target)));
        if (w < bw - 1e-12) { bw = w; arg = e; }
      }
      t.table[b] = arg;
      worst = std::max(worst, bw);
    }
    if (worst < best_err - 1e-9 || (std::fabs(worst - best_err) <= 1e-9 && std::abs(ch) < std::abs(best.ch_term))) {
      best_err = worst;
      best = t;
    }
  }
  std::printf("# mango-synth pump table (DR-6), GENERATED by `make -C model icp-table` (model/build/mango_model --char "
              "%s icp_table); do not edit\n", o.char_dir.c_str());
  std::printf("# from the characterisation:%s\n", c.run.c_str());
  std::printf("# icp = clamp(ICP_TABLE[band] + ((CH_TERM * (0x180000 - FCW) + 2^19) >>> 20), 0, 31): CH_TERM in 1/16 code\n"
              "# per unit of N (signed 8 bits, register 0x50), FCW = Nint[20:16].frac[15:0]. One table for every corner.\n"
              "# Each lock point (the search's band for each channel of 2390-2490 MHz on a 5 MHz grid; a band with none at\n"
              "# 0.5 VDD) wants the pump current that gives the sampled loop a %.1f MHz closed-loop bandwidth with its\n"
              "# measured Kvco; the entries and CH_TERM minimise the worst |ln(Icp/Icp_wanted)|: %.1f %% here.\n",
              bw_target / 1e6, 100 * (std::exp(best_err) - 1));
  std::printf("ch_term = %d\n", best.ch_term);
  for (int b = 0; b < 16; ++b) {
    std::printf("band %d = %d   #", b, best.table[b]);
    for (const Point& p : pts)
      if (p.band == b) {
        const int code = best.code(b, p.fcw);
        std::printf(" %.1f MHz%s: Kvco %.1f, want %.0f uA, code %d %.0f uA;", p.f_hz / 1e6, p.grid ? "" : " (0.5 VDD)",
                    p.kvco / 1e6, p.icp_target * 1e6, code, cp.icp_a(code, p.v) * 1e6);
      }
    std::printf("\n");
  }
  return 0;
}
