// tasks.cpp - the model's tasks (tasks.hpp). Each starts its own loops; nothing is shared between tasks.
// With the Verilated mango_ctrl every loop starts from power-on reset through the sequencer and the band
// search; with the stand-in (mango_dsm alone) a loop starts near lock on fixed registers (bench.hpp).
#include "tasks.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <memory>
#include <stdexcept>

#include "bench.hpp"
#include "char.hpp"
#include "ctrl.hpp"
#include "linear.hpp"
#include "loop.hpp"
#include "plan.hpp"
#include "spectrum.hpp"

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();
constexpr double kLockRunS = 40e-6;       // a lock run from reset: lock by 35 us, then 5 us held
constexpr double kLockHoldS = 5e-6;
constexpr double kFreqWindowS = 1e-6;     // frequency error: mean over a microsecond (the lock row's window)
constexpr double kFreqTolHz = 100e3;
constexpr int kLockSeeds = 2;            // initial phases a channel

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

// Delay from the VCO crossing that an fb edge samples (the one ending the DTC's phase 1) to the charge:
// ck_vco's delay, the DTC's ramp and comparator (its delay less phase 1, at mid code) and half the PFD pulse.
double loop_delay_s(const Char& c, const Dtc& dtc, double f_hz) {
  const double t = 1 / f_hz;
  return c.need("ckvco_delay_s") + (dtc.delay_s(128, t) - t) + 0.25 * (c.need("pfd_reset_up_s") + c.need("pfd_reset_dn_s"));
}

const char* logic_name() { return mango_ctrl_built() ? "mango_ctrl" : "stand-in (mango_dsm alone, fixed registers)"; }

// --- lock from reset ---------------------------------------------------------------------------------------
struct LockRun {
  double lock_s = kNaN;        // from the reset's release: every 1 us mean within 100 kHz from here on
  double detect_s = kNaN;      // locked_o first high
  int band = -1, icp = -1;
  bool band_err = false;
  double vtune_v = kNaN;
};

// the end of the first 1 us window from which every later window's mean frequency is within 100 kHz
double settled_at(const Edges& e, double f_hz, double t_end_s) {
  const double per = e.ref_s.size() > 1 ? e.ref_s[1] - e.ref_s[0] : 10e-9;
  const long w = std::lround(kFreqWindowS / per);
  long last_bad = -1;
  for (long k = w; k < static_cast<long>(e.ref_s.size()); ++k) {
    const double f = (e.ref_cyc[k] - e.ref_cyc[k - w]) / (e.ref_s[k] - e.ref_s[k - w]);
    if (std::fabs(f - f_hz) > kFreqTolHz) last_bad = k;
  }
  const long first_good = std::max(last_bad + 1, w);
  if (first_good >= static_cast<long>(e.ref_s.size()) || t_end_s - e.ref_s[first_good] < kLockHoldS) return kNaN;
  return e.ref_s[first_good];
}

LockRun lock_run(const Char& c, uint32_t fcw, const ResetStart& rs, double run_s = kLockRunS) {
  auto b = from_reset(c, fcw, rs);
  Loop& l = *b->loop;
  LockRun r;
  auto prev = l.on_ref_edge;
  l.on_ref_edge = [&](long k, double t) {
    prev(k, t);
    if (!std::isfinite(r.detect_s) && l.pins().locked) r.detect_s = t - b->t_start_s;
  };
  const double t_end = b->t_start_s + run_s;
  l.run_until(t_end);
  r.lock_s = settled_at(b->edges, b->f_hz, t_end) - b->t_start_s;
  r.band = l.pins().band;
  r.icp = l.pins().icp;
  r.band_err = l.pins().band_err;
  r.vtune_v = l.vtune_v();
  return r;
}

uint64_t seed_of(int channel_index, int k) { return 0x6d616e67ULL + 1000ULL * channel_index + k; }

// --- lock points: the band the search gives each channel of the grid ---------------------------------------
struct LockPoint { int band; double f_hz, v; uint32_t fcw; bool grid; };

std::vector<LockPoint> lock_points(const Char& c, const Vco& vco, const Cp& cp, const IcpTable* table,
                                   int step_mhz) {
  const double f_ref = c.need("f_ref_hz"), vdd = c.vdd_v();
  std::vector<LockPoint> pts;
  std::array<bool, 16> used{};
  const auto grid = channel_grid_hz(step_mhz);
  for (size_t i = 0; i < grid.size(); ++i) {
    const uint32_t fcw = fcw_for(grid[i], f_ref);
    const double fx = fcw_f_hz(fcw, f_ref);
    int b;
    if (mango_ctrl_built()) {
      // mango_ctrl's own search: the band in force once the loop is closed (rstb), from reset, seed fixed
      ResetStart rs;
      rs.table = table;
      rs.seed = seed_of(static_cast<int>(i), 0);
      auto bench = from_reset(c, fcw, rs);
      Loop& l = *bench->loop;
      while (!l.pins().rstb && !l.pins().band_err && l.t_s() < bench->t_start_s + 20e-6) l.run_ref_edges(1);
      if (l.pins().band_err || !l.pins().rstb)
        throw std::runtime_error("channel " + std::to_string(grid[i] / 1e6) + " MHz: the search gave no band (band_err)");
      b = l.pins().band;
    } else {
      b = band_by_rule(vco, cp, fx);
      if (b < 0) throw std::runtime_error("channel " + std::to_string(grid[i] / 1e6) + " MHz: no band passes (band_err)");
    }
    const double v = lock_vtune(vco, b, fx, vdd);
    if (!std::isfinite(v)) throw std::runtime_error("channel " + std::to_string(grid[i] / 1e6) + " MHz: band " + std::to_string(b) + " cannot reach it");
    pts.push_back({b, fx, v, fcw, true});
    used[b] = true;
  }
  for (int b = 0; b < 16; ++b)
    if (!used[b]) {
      const double fx = vco.f_band_hz(b, 0.5 * vdd);
      pts.push_back({b, fx, 0.5 * vdd, fcw_for(fx, f_ref), false});
    }
  return pts;
}

// --- a loop in lock at one channel --------------------------------------------------------------------------
struct Plan {
  uint32_t fcw;
  double f_hz;
  int band = -1, icp = -1;       // given, or (stand-in) from the rule and the table
};

Plan plan_of(const Char& c, const Options& o, double default_mhz) {
  const double mhz = o.channel_mhz > 0 ? o.channel_mhz : default_mhz;
  if (!(mhz > 0)) throw std::invalid_argument("--channel MHZ needed");
  Plan p;
  const double f_ref = c.need("f_ref_hz");
  p.fcw = fcw_for(mhz * 1e6, f_ref);
  p.f_hz = fcw_f_hz(p.fcw, f_ref);
  p.band = o.band;
  p.icp = o.icp;
  const Vco vco(c);
  const Cp cp(c);
  bool all = true;
  for (int b = 0; b < 16; ++b) all = all && vco.has_band(b);
  for (int k = 0; k < 32; ++k) all = all && cp.has_code(k);
  // with mango_ctrl and a whole folder the search and the table decide
  if (mango_ctrl_built() && all) return p;
  if (p.band < 0) {
    if (all) {   // the stand-in: the search rule
      p.band = band_by_rule(vco, cp, p.f_hz);
      if (p.band < 0) throw std::runtime_error("no band passes the window test at " + std::to_string(mhz) + " MHz (band_err)");
    } else {     // a seeded run's folder holds the channel's band only: it is set (no search)
      for (int b = 0; b < 16 && p.band < 0; ++b)
        if (vco.has_band(b) && std::isfinite(lock_vtune(vco, b, p.f_hz, c.vdd_v()))) p.band = b;
      if (p.band < 0) throw std::runtime_error("no characterised band reaches the channel");
    }
  }
  if (p.icp < 0) {
    p.icp = table_of(o).code(p.band, p.fcw);
    if (!cp.has_code(p.icp)) {   // a seeded folder's one code
      int k = 0;
      while (k < 32 && !cp.has_code(k)) ++k;
      if (k == 32) throw std::runtime_error("cp.csv holds no pump code");
      std::fprintf(stderr, "pump code %d not characterised: code %d, the folder's, is used\n", p.icp, k);
      p.icp = k;
    }
  }
  return p;
}

// A loop at the channel in lock: t_start_s is where the lock counts from (stand-in: the first reference edge of
// its near-lock start; mango_ctrl: locked_o's rise after the start from reset, lock_s its time from reset).
struct Locked {
  std::unique_ptr<Bench> b;
  double t_origin_s = 0;        // reset's release (mango_ctrl) or the near-lock start (stand-in)
  double lock_detect_s = kNaN;
  int band = -1, icp = -1;
};

Locked locked_at(const Char& c, const Options& o, const Plan& p, bool dtc_on) {
  Locked r;
  if (!mango_ctrl_built()) {
    r.b = near_lock(c, p.fcw, p.band, p.icp, dtc_on);
    r.t_origin_s = r.b->t_start_s;
    r.band = p.band;
    r.icp = p.icp;
    return r;
  }
  ResetStart rs;
  IcpTable table;
  if (p.icp < 0) {
    table = table_of(o);
    rs.table = &table;
  }
  rs.icp = p.icp;
  rs.band = p.band;
  rs.dtc_on = dtc_on;
  rs.seed = seed_of(0, 0);
  r.b = from_reset(c, p.fcw, rs);
  r.t_origin_s = r.b->t_start_s;
  Loop& l = *r.b->loop;
  while (!l.pins().locked && l.t_s() < r.b->t_start_s + kLockRunS) l.run_ref_edges(1);
  if (!l.pins().locked)
    throw std::runtime_error("no lock detected within " + std::to_string(kLockRunS * 1e6) + " us of reset (band_err " +
                             std::to_string(l.pins().band_err) + ", lol " + std::to_string(l.pins().lol) + ")");
  r.lock_detect_s = l.t_s() - r.b->t_start_s;
  r.b->t_start_s = l.t_s();
  r.band = l.pins().band;
  r.icp = l.pins().icp;
  return r;
}

}  // namespace

// ---------------------------------------------------------------------------------------------------------------
int task_lock_time(const Options& o) {
  const Char c = read_char(o.char_dir);
  c.require_all_bands_and_codes();
  if (!mango_ctrl_built())
    throw std::runtime_error("lock_time needs the Verilated mango_ctrl (sequencer, search, lock detect), which is not "
                             "in this tree yet; no figure is printed");
  const IcpTable table = table_of(o);
  const double f_ref = c.need("f_ref_hz");
  const auto grid = channel_grid_hz(kRowGridMhz);
  double worst = -1, worst_mhz = 0;
  std::string failed;
  std::fprintf(stderr, "lock_time: from reset with mango_ctrl, 1 us mean frequency within 100 kHz from then on\n");
  std::fprintf(stderr, "channel_MHz  seed  band  icp  lock_us  locked_o_us  vtune_V\n");
  for (size_t i = 0; i < grid.size(); ++i) {
    const uint32_t fcw = fcw_for(grid[i], f_ref);
    for (int k = 0; k < kLockSeeds; ++k) {
      ResetStart rs;
      rs.table = &table;
      rs.seed = seed_of(static_cast<int>(i), k);
      const LockRun r = lock_run(c, fcw, rs);
      std::fprintf(stderr, "%11.3f  %4d  %4d  %3d  %7.3f  %11.3f  %7.4f%s\n", grid[i] / 1e6, k, r.band, r.icp,
                   r.lock_s * 1e6, r.detect_s * 1e6, r.vtune_v, r.band_err ? "  band_err" : "");
      if (!std::isfinite(r.lock_s) || r.band_err) {
        failed += " " + std::to_string(grid[i] / 1e6).substr(0, 8) + " MHz (seed " + std::to_string(k) + ")";
        continue;
      }
      if (r.lock_s > worst) { worst = r.lock_s; worst_mhz = grid[i] / 1e6; }
    }
  }
  if (!failed.empty())
    throw std::runtime_error("no lock within " + std::to_string(int((kLockRunS - kLockHoldS) * 1e6)) + " us at" + failed);
  figure("lock_time_us", worst * 1e6);
  figure("lock_time_channel_mhz", worst_mhz);
  return 0;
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
  const double f_ref = c.need("f_ref_hz");
  const auto pts = lock_points(c, vco, cp, &table, kRowGridMhz);
  std::fprintf(stderr, "loopgain: the sampled loop at each lock point (bands from the search of %s)\n", logic_name());
  std::fprintf(stderr, "band  f_MHz     vtune_V  Kvco_MHz/V  N        code  Icp_uA  delay_ns  fc_MHz  bw_MHz  pm_deg\n");
  double bw_min = 1e99, bw_max = 0, pm_min = 1e99;
  for (const LockPoint& p : pts) {
    const int code = table.code(p.band, p.fcw);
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
  // DR-21: the largest line of the output, from the VCO phase at 2^17 reference edges (1.31 ms) taken 10 us after
  // the lock detector raised locked, the whole band folded (the reference samples the output: every line, at any
  // offset, lands in 0 .. f_ref/2), the carrier's +-2 bins left out (spectrum.hpp). The record is lengthened
  // (powers of two, to 2^20) until the fractional offset's fundamental, min(frac, 1 - frac) f_ref, is 4 bins out.
  const auto t_begin = std::chrono::steady_clock::now();
  const Char c = read_char(o.char_dir);
  const Plan p = plan_of(c, o, 2400.39);
  const double f_ref = c.need("f_ref_hz");
  const bool dtc_on = o.dtc != 0;
  const double frac = ((p.fcw & 0xFFFF) + 0.5) / 65536.0;   // the dither's mean included
  const double f_off = std::min(frac, 1 - frac) * f_ref;
  constexpr long kRecMin = 1L << 17, kRecMax = 1L << 20;
  constexpr double kSettleS = 10e-6;
  long n_rec = kRecMin;
  while (n_rec < 4 * f_ref / f_off && n_rec < kRecMax) n_rec *= 2;
  if (n_rec < 4 * f_ref / f_off)
    throw std::runtime_error("the fractional offset " + std::to_string(f_off / 1e3) + " kHz needs a record over 2^20 "
                             "reference cycles to stand 4 bins from the carrier");
  Locked lk = locked_at(c, o, p, dtc_on);
  Loop& l = *lk.b->loop;
  l.run_until(lk.b->t_start_s + kSettleS);
  lk.b->edges.clear();
  l.run_ref_edges(n_rec);
  const std::vector<double>& phase = lk.b->edges.ref_cyc;
  if (static_cast<long>(phase.size()) != n_rec)
    throw std::runtime_error("the record holds " + std::to_string(phase.size()) + " reference edges, not " + std::to_string(n_rec));
  if (mango_ctrl_built() && (!l.pins().locked || l.pins().lol))
    throw std::runtime_error("the lock detector let go during the record (locked " + std::to_string(l.pins().locked) +
                             ", lol " + std::to_string(l.pins().lol) + "): no spur is read from an unlocked loop");
  const PhaseSpectrum s = phase_spectrum(phase, f_ref);
  const bool vs_total = !dtc_on;
  const std::vector<Line> lines = largest_lines(s, vs_total, 6);
  const double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_begin).count();
  std::fprintf(stderr, "spur: %.5f MHz (frac %.6f, fundamental folded to %.3f kHz), band %d, pump code %d, DTC %s (%s)\n",
               p.f_hz / 1e6, frac, f_off / 1e3, lk.band, lk.icp, dtc_on ? "on" : "off", logic_name());
  std::fprintf(stderr, "spur: %ld reference cycles (%.3f ms, bins of %.1f Hz) from %.0f us after %s; a line is "
               "its peak bin +-2, the carrier's bins +-2 left out\n", n_rec, n_rec / f_ref * 1e3, s.bin_hz(), kSettleS * 1e6,
               mango_ctrl_built() ? "locked_o rose" : "the near-lock start");
  std::fprintf(stderr, "spur: levels in dB against %s; the carrier's five bins hold %.2f dB of the total power\n",
               vs_total ? "the TOTAL power (DTC off: the carrier is pulled down, so it is no reference)"
                        : "the carrier's five bins (dBc)",
               10 * std::log10(s.carrier / s.total));
  std::fprintf(stderr, "spur: largest lines (dB, kHz folded, sideband):");
  for (const Line& ln : lines) std::fprintf(stderr, "  %.2f @ %.3f %s", ln.db, ln.f_hz / 1e3, ln.signed_hz >= 0 ? "+" : "-");
  std::fprintf(stderr, "\n");
  if (std::labs(lines[0].bin) <= 10)
    std::fprintf(stderr, "spur: the largest line lies next to the carrier's bins, where the dither's random walk (1/f^2, "
                 "docs/notes/131) reads about -58 dBc in five bins of 2^17 cycles (3 dB more for each doubling): a reading "
                 "near that is the walk, not a fractional line\n");
  std::fprintf(stderr, "spur: %.2f s\n", secs);
  if (l.vco.substituted)
    std::fprintf(stderr, "spur: the logic selected uncharacterised bands %ld times (run on the nearest one)\n", l.vco.substituted);
  figure("frac_spur_dbc", lines[0].db);
  figure("frac_spur_khz", lines[0].f_hz / 1e3);
  figure("frac_spur_carrier_db", 10 * std::log10(s.carrier / s.total));
  return 0;
}

// ---------------------------------------------------------------------------------------------------------------
int task_step(const Options& o) {
  const Char c = read_char(o.char_dir);
  const Plan p = plan_of(c, o, 2441.7);
  const double f_ref = c.need("f_ref_hz");
  const double settle_s = 6e-6, window_s = 1e-6, response_s = 1e-6, step_ps = o.step_ps, late_ps = 100;
  if (!(step_ps > 0 && step_ps <= 400)) throw InputError("step: --step-ps must be in (0, 400] ps");
  // 1. the settle run's case (benches/settle.py): a reference step of step_ps at the end of a 1 us window in lock. The
  //    response is read on the VCO's phase, free of the DTC's residual, as the settle run reads it: its delay
  //    against an ideal clock at the window's mean frequency, d(t) = ((t - t_open) f_mean - (phase(t) -
  //    phase(t_open))) / f_mean, at the reference instants t_step + j / f_ref (the step not added), in a run with
  //    the step less the same run without it (the DTC residual's slow wander is in both: docs/notes/85); its peak,
  //    the peak's time and the last time outside 10 % of the step, over 1 us.
  double peak_ps = -1e99, peak_ns = 0, settle_ns = 0, base_ps = 0;
  int band = -1, icp = -1;
  std::array<std::vector<double>, 2> delay;     // ps at t_step + j / f_ref, j = -10 .. response: plain, stepped
  for (int run = 0; run < 2; ++run) {
    Locked lk = locked_at(c, o, p, true);
    band = lk.band;
    icp = lk.icp;
    Loop& l = *lk.b->loop;
    l.run_until(lk.b->t_start_s + settle_s);
    const long k = l.next_ref_index() + static_cast<long>(std::lround(window_s * f_ref)) + 1;
    const double t_step = l.ref.rise_s(k);
    const double t_open = t_step - window_s;
    l.run_until(t_open);
    const double phi_open = l.vco_phase_cyc();
    if (run == 1) l.ref.step_from(k, step_ps * 1e-12);
    std::vector<std::pair<double, double>> phase;            // (t, VCO phase) at each reference instant
    for (long j = -10; j <= static_cast<long>(std::lround(response_s * f_ref)); ++j) {
      const double t = t_step + j / f_ref;
      l.run_until(t);
      phase.emplace_back(t, l.vco_phase_cyc());
    }
    const double f_mean = (phase[10].second - phi_open) / (t_step - t_open);   // phase[10] is at t_step
    for (auto& x : phase) delay[run].push_back(1e12 * ((x.first - t_open) * f_mean - (x.second - phi_open)) / f_mean);
    if (run == 0) {   // the lock's phase offset, fb - ref over the last 100 ns of the window
      const auto pe = phase_errors(lk.b->edges, t_step - 100e-9, t_step - 1e-12);
      if (pe.size() < 9) throw std::runtime_error("step: phase-error record too short");
      for (auto& [r, e] : pe) base_ps += e / pe.size();
    }
  }
  {
    double base = 0;
    for (int j = 0; j < 10; ++j) base += (delay[1][j] - delay[0][j]) / 10;
    std::FILE* tr = o.trace.empty() ? nullptr : std::fopen(o.trace.c_str(), "w");
    if (!o.trace.empty() && !tr) throw std::runtime_error("step: cannot write " + o.trace);
    if (tr) std::fprintf(tr, "# step response of the model, %.1f ps reference step: ns after the step, ps\n", step_ps);
    std::fprintf(stderr, "step: response (ns, ps)");
    for (std::size_t j = 10; j < delay[1].size(); ++j) {
      const double dt_ns = (j - 10) / f_ref * 1e9, r = delay[1][j] - delay[0][j] - base;
      if (tr) std::fprintf(tr, "%.3f,%.5f\n", dt_ns, r);
      if ((j - 10) % 5 == 0) std::fprintf(stderr, " %.0f:%.1f", dt_ns, r);
      if (r > peak_ps) { peak_ps = r; peak_ns = dt_ns; }
      if (std::fabs(r - step_ps) > 0.1 * step_ps) settle_ns = dt_ns;
    }
    std::fprintf(stderr, "\n");
    if (tr) std::fclose(tr);
  }
  // 2. the ten-cycle case: two runs alike up to the first counted edge, the second with the reference 100 ps late
  //    from that edge on; the planted error at cycle k is (fb - ref) plain less (fb - ref) late
  std::array<std::vector<double>, 2> pe10;
  for (int run = 0; run < 2; ++run) {
    Locked lk = locked_at(c, o, p, true);
    Loop& l = *lk.b->loop;
    l.run_until(lk.b->t_start_s + settle_s);
    const long k = l.next_ref_index();
    const double t0 = l.ref.rise_s(k);
    if (run == 1) l.ref.step_from(k, late_ps * 1e-12);
    l.run_until(t0 + 10.5 / f_ref);   // cycles 1-10: reference edges k .. k + 9
    for (auto& [r, e] : phase_errors(lk.b->edges, t0 - 1e-12, t0 + 9.5 / f_ref)) pe10[run].push_back(e);
    if (pe10[run].size() != 10) throw std::runtime_error("ten-cycle case: " + std::to_string(pe10[run].size()) + " cycles paired");
  }
  std::vector<double> planted(10);
  for (int i = 0; i < 10; ++i) planted[i] = pe10[0][i] - pe10[1][i];
  std::fprintf(stderr, "step: %.4f MHz, band %d, pump code %d (%s); planted error by cycle (ps):", p.f_hz / 1e6, band, icp,
               logic_name());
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
  const double t_run = 20e-6;
  std::vector<int> modes = o.dtc < 0 ? std::vector<int>{1, 0} : std::vector<int>{o.dtc};
  std::ofstream trace;
  if (!o.trace.empty()) {
    trace.open(o.trace);
    if (!trace) throw std::runtime_error("cannot write " + o.trace);
    trace << "dtc,t_us,vtune_v,f_mhz,pfd_error_ps\n";
  }
  int band = -1, icp = -1;
  for (int dtc_on : modes) {
    Locked lk = locked_at(c, o, p, dtc_on);
    Bench& b = *lk.b;
    Loop& l = *b.loop;
    const double t1 = b.t_start_s + t_run, t0 = t1 - kFreqWindowS;
    l.run_until(t1);
    band = lk.band;
    icp = lk.icp;
    const std::string sfx = dtc_on ? "_dtc_on" : "_dtc_off";
    const double f = mean_f_hz(b.edges, t0, t1);
    const auto pe = phase_errors(b.edges, t0, t1);
    if (pe.size() < 50) throw std::runtime_error("run: fewer than 50 paired edges in the last microsecond");
    double mean = 0, rms = 0, vt = 0;
    for (auto& [r, e] : pe) mean += e / pe.size();
    for (auto& [r, e] : pe) rms += (e - mean) * (e - mean) / pe.size();
    long nv = 0;
    for (size_t k = 0; k < b.edges.ref_s.size(); ++k)
      if (b.edges.ref_s[k] >= t0) { vt += b.edges.ref_vtune_v[k]; ++nv; }
    // two times from the reset's release (the stand-in: from its near-lock start): the lock detector's, when
    // locked_o rose (mango_lockdet's verdict), and the 100 kHz settling time of lock_time (the end of the first
    // 1 us window from which every 1 us mean frequency is within 100 kHz of the channel, held to the run's end)
    if (std::isfinite(lk.lock_detect_s)) figure("lock_detector_us" + sfx, lk.lock_detect_s * 1e6);
    const double settled_s = settled_at(b.edges, b.f_hz, t1) - lk.t_origin_s;
    if (std::isfinite(settled_s)) figure("settle_100khz_us" + sfx, settled_s * 1e6);
    else std::fprintf(stderr, "run: DTC %s: the 1 us mean frequency is not within 100 kHz for the last 5 us: no settling time\n",
                      dtc_on ? "on" : "off");
    figure("freq_error_khz" + sfx, (f - p.f_hz) / 1e3);
    figure("pfd_error_rms_ps" + sfx, std::sqrt(rms));
    figure("phase_offset_ps" + sfx, mean);
    figure("vtune_v" + sfx, vt / nv);
    if (trace) {
      const auto all = phase_errors(b.edges, 0, t1);
      size_t j = 0;
      for (size_t k = 1; k < b.edges.ref_s.size(); ++k) {
        const double r = b.edges.ref_s[k];
        while (j < all.size() && all[j].first < r) ++j;
        const double fk = (b.edges.ref_cyc[k] - b.edges.ref_cyc[k - 1]) / (r - b.edges.ref_s[k - 1]);
        trace << dtc_on << "," << (r - lk.t_origin_s) * 1e6 << "," << b.edges.ref_vtune_v[k] << "," << fk / 1e6 << ","
              << (j < all.size() && all[j].first == r ? all[j].second : kNaN) << "\n";
      }
    }
  }
  std::fprintf(stderr, "run: %.5f MHz with %s; figures over the microsecond ending 20 us after %s; lock_detector_us: "
               "locked_o's rise, settle_100khz_us: lock_time's 100 kHz settling, both from %s\n", p.f_hz / 1e6,
               logic_name(), mango_ctrl_built() ? "locked_o rose" : "the near-lock start",
               mango_ctrl_built() ? "the reset's release" : "the near-lock start");
  figure("band", band);
  figure("icp_code", icp);
  return 0;
}

// ---------------------------------------------------------------------------------------------------------------
// The pump code that mango_ctrl drives in lock for a band and channel: ICP_TABLE[band] + the channel term, from the
// table file as mango_ctrl_pkg::icp_code applies it (the logic bench holds the two to agreement). It reads no
// characterisation: the reference is the specification's 100 MHz. The loop bench's decks take their pump code here.
int task_icp_code(const Options& o) {
  if (o.band < 0 || o.band > 15) throw std::runtime_error("icp_code needs --band 0..15");
  if (!(o.channel_mhz > 0)) throw std::runtime_error("icp_code needs --channel MHZ");
  const uint32_t fcw = fcw_for(o.channel_mhz * 1e6, 100e6);
  const int nint = static_cast<int>(fcw >> 16);
  if (nint < 16 || nint > 30) throw std::runtime_error("channel outside N 16-30.99 (cfg_err)");
  figure("icp_code", table_of(o).code(o.band, fcw));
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
  const double f_ref = c.need("f_ref_hz");
  const double bw_target = 2.0e6;   // the centre of the 1.6-2.4 MHz window
  const auto pts = lock_points(c, vco, cp, nullptr, kTableGridMhz);
  // each point's pump current for the target bandwidth (bisection; the bandwidth rises with Icp)
  std::vector<double> want(pts.size()), kvco(pts.size());
  std::vector<std::array<double, 32>> have(pts.size());
  for (size_t i = 0; i < pts.size(); ++i) {
    const LockPoint& p = pts[i];
    kvco[i] = vco.kvco_hz_v(p.band, p.v);
    const double tau = loop_delay_s(c, dtc, p.f_hz);
    double lo = 20e-6, hi = 5e-3;
    for (int it = 0; it < 60; ++it) {
      const double mid = std::sqrt(lo * hi);
      (LinearLoop(lf, mid, kvco[i], p.f_hz / f_ref, f_ref, tau).bw_hz() < bw_target ? lo : hi) = mid;
    }
    want[i] = std::sqrt(lo * hi);
    for (int code = 0; code < 32; ++code) have[i][code] = cp.icp_a(code, p.v);
  }
  // The channel term is Icp ~ 1/N^2 (architecture, Spread): about N0, the mean N of the grid's lock points,
  // d(code)/dN = -2 Icp0 / (N0 dIcp/dcode), Icp0 the mean wanted current and dIcp/dcode the measured step there.
  // Then each band's entry is the integer with the least worst |ln(Icp / Icp_wanted)| over its lock points.
  double n_sum = 0, ln_i = 0;
  int n_grid = 0;
  for (size_t i = 0; i < pts.size(); ++i)
    if (pts[i].grid) { n_sum += pts[i].f_hz / f_ref; ln_i += std::log(want[i]); ++n_grid; }
  const double n0 = n_sum / n_grid, icp0 = std::exp(ln_i / n_grid);
  double v_mean = 0;
  for (const LockPoint& p : pts) v_mean += p.v / pts.size();
  int c0 = 0;
  while (c0 < 30 && cp.icp_a(c0 + 1, v_mean) < icp0) ++c0;
  const double step_a = cp.icp_a(c0 + 1, v_mean) - cp.icp_a(c0, v_mean);
  IcpTable best;
  best.n0_q58 = static_cast<int>(std::lround(n0 * 256));
  best.slope_q34 = static_cast<int>(std::lround(16 * 2 * icp0 / (n0 * step_a)));
  double best_err = 0;
  for (int b = 0; b < 16; ++b) {
    double bw = 1e99;
    for (int e = 0; e <= 31; ++e) {
      IcpTable t = best;
      t.table[b] = e;
      double w = 0;
      for (size_t i = 0; i < pts.size(); ++i)
        if (pts[i].band == b) w = std::max(w, std::fabs(std::log(have[i][t.code(b, pts[i].fcw)] / want[i])));
      if (w < bw - 1e-12) { bw = w; best.table[b] = e; }
    }
    best_err = std::max(best_err, bw);
  }
  std::printf("# mango-synth pump table (DR-6), GENERATED by `make -C model icp-table CHAR=...` (mango_model --char %s "
              "icp_table); do not edit\n", o.char_dir.c_str());
  std::printf("# from the characterisation:%s\n", c.run.c_str());
  std::printf("# icp = clamp(ICP_TABLE[band] + round(slope * (N0 - N)), 0, 31) as mango_ctrl_pkg::icp_code: slope Q3.4 and\n"
              "# N0 Q5.8 in register 0x50 (slope [7:0], N0 [28:16]: 0x%08X), N = FCW[20:8]. One table for every corner.\n"
              "# Each lock point (the band the search of %s gives each channel of 2390-2490 MHz, 5 MHz grid;\n"
              "# a band with none at 0.5 VDD) wants the pump current that gives the sampled loop a %.1f MHz closed-loop\n"
              "# bandwidth with its measured Kvco. The channel term is Icp ~ 1/N^2 about N0, the grid's mean N (slope =\n"
              "# 16 x 2 Icp0 / (N0 x the pump's step), Icp0 %.0f uA the mean wanted, the step %.1f uA at code %d); each entry\n"
              "# minimises its band's worst |ln(Icp/Icp_wanted)|. Worst over all points: %.1f %%.\n",
              best.chan_reg(), logic_name(), bw_target / 1e6, icp0 * 1e6, step_a * 1e6, c0,
              100 * (std::exp(best_err) - 1));
  std::printf("chan_slope_q34 = %d\n", best.slope_q34);
  std::printf("chan_n0_q58 = %d\n", best.n0_q58);
  for (int b = 0; b < 16; ++b) {
    std::printf("band %d = %d   #", b, best.table[b]);
    for (size_t i = 0; i < pts.size(); ++i)
      if (pts[i].band == b) {
        const int code = best.code(b, pts[i].fcw);
        std::printf(" %.0f MHz%s: Kvco %.1f, want %.0f uA, code %d %.0f uA;", pts[i].f_hz / 1e6,
                    pts[i].grid ? "" : " (0.5 VDD)", kvco[i] / 1e6, want[i] * 1e6, code, have[i][code] * 1e6);
      }
    std::printf("\n");
  }
  return 0;
}
