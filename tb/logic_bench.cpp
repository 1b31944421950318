// logic_bench.cpp - the logic bench (row logic_bench, figure logic.failures): mango_ctrl, Verilated, with its
// loops closed around the C++ loop model (model/src), whose oscillator bands, divider, DTC and pump come from a
// characterisation folder. Every case starts from power-on reset and drives the APB registers as software
// does; the bench reads what the loop does: lock, band, frequency, the races of each search, band_err, cfg_err,
// lol, and the acquisition's start.
//
//   logic_bench --char DIR --icp-table FILE        (make -C tb logic-bench [BUILD=...])
//
// Prints each check under its case (ok or FAIL), BENCH PASS or BENCH FAIL, and last the figure failures = N
// (failed checks; a case that could not run counts one). Exits 0 when it ran, 2 on a bad command line.
//
// What the bench reads besides the ports (model/mango_ctrl.vlt, CtrlProbe): the sequencer's state (to tell a
// race from the divider run of Cfg) and the FCW and mode that the dsm holds (DR-3, DR-8).
// What it checks on every race it sees: the divider's count of each cycle from the release (edge 0) on is Nint + the
// carry that the FCW in force gives from a cleared accumulator with no dither (search mode), one step a cycle, at
// the folder's carry latency L, and cycle L RACE_SKEW_T fewer (docs/notes/120): a race that ran any other FCW, or a
// mix of two, fails (second review case 2).
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstring>
#include <functional>
#include <limits>
#include <memory>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "char.hpp"
#include "ctrl.hpp"
#include "loop.hpp"
#include "plan.hpp"

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();
constexpr int kRaceSkewT = 5;            // mango_ctrl's RACE_SKEW_T default: one race cycle's shortening
int g_latency = 2;                       // the chain's carry latency (the folder's carry_latency_cycles)
constexpr double kLockLimitS = 20e-6;    // the lock-time row: 20 us (from the write that starts the lock)
constexpr double kFreqTolHz = 100e3;     // the lock-time row: within 100 kHz, mean over a microsecond
constexpr double kFbAlignS = 1.25e-9;    // first fb edge of acquisition within 3 VCO periods of its ref edge

enum State { kIdle = 0, kBias, kCfg, kSearch, kAlign, kAcq, kTrack, kPark };
const char* state_name(int s) {
  static const char* n[] = {"Idle", "Bias", "Cfg", "Search", "Align", "Acq", "Track", "Park"};
  return s >= 0 && s < 8 ? n[s] : "?";
}

// ---- checks and their count ----------------------------------------------------------------------------------
int g_failures = 0;
int g_case_failures = 0;

bool check(bool ok, const char* fmt, ...) {
  char buf[512];
  va_list ap;
  va_start(ap, fmt);
  std::vsnprintf(buf, sizeof buf, fmt, ap);
  va_end(ap);
  std::printf("%s %s\n", ok ? "ok  " : "FAIL", buf);
  if (!ok) { ++g_failures; ++g_case_failures; }
  return ok;
}

void note(const char* fmt, ...) {
  char buf[512];
  va_list ap;
  va_start(ap, fmt);
  std::vsnprintf(buf, sizeof buf, fmt, ap);
  va_end(ap);
  std::printf("     %s\n", buf);
}

// ---- the FCW ---------------------------------------------------------------------------------------------------
bool fcw_good(uint32_t w) {            // the register's rule: Nint 16..30, nothing above bit 20 (N 16.0-30.99)
  const uint32_t nint = (w >> 16) & 0x1F;
  return (w >> 21) == 0 && nint >= 16 && nint <= 30;
}

// "x.xx us after the write", or that it did not come within the lock-time limit
std::string after(bool seen, double dt_s) {
  char buf[64];
  if (seen) std::snprintf(buf, sizeof buf, "%.2f us after the write", dt_s * 1e6);
  else std::snprintf(buf, sizeof buf, "not within %.0f us", kLockLimitS * 1e6);
  return buf;
}

// divider count of race cycle i (i >= 1; cycle i ends at divider edge i, edge 0 being the release) at carry latency
// L: the p set on the fb edge after divider edge k counts in cycle k + L, and cycles 1 .. L - 1 count the release's
// p (Nint: the accumulator cleared, no carry). The race's cycles hold one step each of the accumulator cleared at the
// release, with no dither (search mode; integer mode: the carry held at 0): cycle i counts the carry of step i, the
// first fb edge taking steps 1 and 2 at once when L >= 2 (rtl/mango_dsm.sv; step 1's carry is 0); cycle L also counts
// RACE_SKEW_T fewer (mango_ctrl's trim, docs/notes/120; p no lower than 0)
long race_count(uint32_t fcw, long i, bool int_mode) {
  const long frac = int_mode ? 0 : fcw & 0xFFFF, nint = (fcw >> 16) & 0x1F;
  if (i < g_latency) return nint;
  const long j = i - g_latency + std::min(g_latency, 2);   // the step whose carry cycle i counts
  const long n = nint + (j * frac >> 16) - ((j - 1) * frac >> 16);
  return i == g_latency ? std::max(16L, n - kRaceSkewT) : n;
}

// ---- what the folder says about the oscillator ------------------------------------------------------------------
struct Plan {
  const Char& c;
  Vco vco;
  Cp cp;
  double vdd, f_ref;
  explicit Plan(const Char& ch) : c(ch), vco(ch), cp(ch), vdd(ch.vdd_v()), f_ref(ch.need("f_ref_hz")) {}
  double centre_hz(int b) const { return vco.f_band_hz(b, 0.5 * vdd); }
  double v_lock(int b, double f) const { return lock_vtune(vco, b, f, vdd); }
  // the band whose centre (0.5 VDD) lies nearest f
  int nearest(double f) const {
    int best = 0;
    for (int b = 1; b < 16; ++b)
      if (std::fabs(centre_hz(b) - f) < std::fabs(centre_hz(best) - f)) best = b;
    return best;
  }
  // window test at the pump's taps: f_b(tap 1) < f < f_b(tap 3)
  bool passes(int b, double f) const {
    return vco.f_band_hz(b, cp.tap_v(1)) < f && f < vco.f_band_hz(b, cp.tap_v(3));
  }
  double reach_lo_hz() const {          // lowest frequency any band makes in the characterised window
    double f = 1e99;
    for (int b = 0; b < 16; ++b) f = std::min(f, vco.f_band_hz(b, 0.15 * vdd));
    return f;
  }
  double reach_hi_hz() const {
    double f = 0;
    for (int b = 0; b < 16; ++b) f = std::max(f, vco.f_band_hz(b, 0.85 * vdd));
    return f;
  }
};

// ---- one loop from power-on reset, and what the bench records of it ------------------------------------------------
struct DivRun {                        // the divider from one release of mmd_rst to the next hold
  enum Kind { kRace, kCfgRun, kLoop } kind;
  double t_s;
  int band, hold, state;
  uint32_t fcw;                        // the FCW in force (the bench's: the last accepted write)
  bool int_mode;                       // CTRL.int_mode in force
  std::vector<double> edge_cyc;        // VCO phase at each divider edge
  double v_sum = 0;                    // vtune summed over the reference edges of the run
  long v_n = 0;
  bool aborted = false;                // the sequencer left Search while the race ran
  bool open = true;
};

struct Acq {                           // one closing of the loop (rstb rising)
  double t_close_s;
  double fb_offset_s = kNaN;           // first fb edge less the nearest reference edge
  double v_min = 1e9, v_max = -1e9;    // vtune from the closing until lock (or 3 us)
  bool open = true;
};

struct Options {
  std::string char_dir, icp_table;
  bool nearer_both = false;    // the R2-3 cases where the window test does not decide, alone
};

class Run {
 public:
  Run(const Char& c, const IcpTable& table, uint64_t seed) : c_(c), table_(table) {
    ctrl = make_mango_ctrl(static_cast<int>(c.need("carry_latency_cycles")));
    loop = std::make_unique<Loop>(c, *ctrl);
    Loop& l = *loop;
    std::mt19937_64 rng(seed);
    std::uniform_real_distribution<double> u(0.0, 1.0);
    l.vco.phase_cyc = u(rng);                 // the VCO's and the reference's phase at power-up
    l.restart_ref(u(rng) / c.need("f_ref_hz"));
    l.set_filter_v(0.0);                      // every capacitor discharged
    attach(l, edges);
    auto rec_ref = l.on_ref_edge;
    auto rec_fb = l.on_fb_edge;
    l.on_ref_edge = [this, rec_ref](long k, double t) { rec_ref(k, t); on_ref(t); };
    l.on_fb_edge = [this, rec_fb](double t) { rec_fb(t); on_fb(t); };
    l.on_div_edge = [this](double) { on_div(); };
    // power-on reset: a pulse (the model's MangoCtrl holds rst_ni high, then low: docs/notes/95), released at
    // 50 ns, then four clk_ref edges for the logic's reset synchroniser
    l.reset(true);
    l.run_until(50e-9);
    l.reset(false);
    t_reset_s = l.t_s();
    l.run_ref_edges(4);
    prev_ = l.pins();
  }

  // APB as software: the bench keeps its own account of the FCW in force
  void write(uint8_t addr, uint32_t data) {
    loop->apb_write(addr, data);
    if (addr == reg::kFcw && fcw_good(data)) { fcw = data; t_fcw_write_s = loop->t_s(); }
    if (addr == reg::kCtrl) int_mode = data & reg::kIntMode;
  }
  uint32_t read(uint8_t addr) { return loop->apb_read(addr); }
  void write_table() {
    for (int b = 0; b < 16; ++b) write(reg::kIcp0 + 4 * b, static_cast<uint32_t>(table_.table[b]));
    write(reg::kChan, table_.chan_reg());
  }
  void start(uint32_t w, uint32_t ctrl_bits = reg::kEn | reg::kDtcEn | reg::kDitherEn | reg::kAutoRelock) {
    write_table();
    write(reg::kFcw, w);
    t_start_s = loop->t_s();
    write(reg::kCtrl, ctrl_bits | reg::kStart);
  }

  bool run_until(const std::function<bool()>& done, double limit_s) {
    while (!done()) {
      if (loop->t_s() >= limit_s) return false;
      loop->run_ref_edges(1);
    }
    return true;
  }
  void run_for(double dt_s) { loop->run_for(dt_s); }
  void after_write() { loop->run_ref_edges(2); }   // a write reaches the outputs: register, then sequencer
  double t() const { return loop->t_s(); }
  const CtrlPins& pins() const { return loop->pins(); }
  int state() const { return ctrl->probe().state; }
  double f_ref() const { return c_.need("f_ref_hz"); }
  // the channel in force: the FCW's (dither's mean included), or Nint f_ref in integer mode
  double f_target_hz() const { return int_mode ? ((fcw >> 16) & 0x1F) * f_ref() : fcw_f_hz(fcw, f_ref()); }
  double freq_err_hz(double t0, double t1) const { return mean_f_hz(edges, t0, t1) - f_target_hz(); }
  double mean_vtune(double t0, double t1) const {
    double s = 0;
    long n = 0;
    for (size_t k = 0; k < edges.ref_s.size(); ++k)
      if (edges.ref_s[k] >= t0 && edges.ref_s[k] < t1) { s += edges.ref_vtune_v[k]; ++n; }
    return n ? s / n : kNaN;
  }
  size_t races_from(double t0) const {   // index of the first race that began at or after t0
    size_t i = 0;
    while (i < races.size() && races[i].t_s < t0) ++i;
    return i;
  }

  std::unique_ptr<Ctrl> ctrl;
  std::unique_ptr<Loop> loop;
  Edges edges;
  double t_reset_s = 0, t_start_s = 0, t_fcw_write_s = 0;
  uint32_t fcw = 0x180000;             // the FCW in force: the register's reset value until a good write
  bool int_mode = false;
  std::vector<DivRun> runs;            // every divider run
  std::vector<DivRun> races;           // the races among them, once ended
  std::vector<Acq> acqs;
  std::vector<std::pair<double, int>> states;   // (time, state) at each change

 private:
  void on_ref(double t) {
    const CtrlPins p = loop->pins();
    const int s = ctrl->probe().state;
    if (states.empty() || states.back().second != s) states.emplace_back(t, s);
    // divider runs: mmd_rst falls on a ck_vco edge between reference edges; the run opens at the first divider
    // edge after it (on_div) or here, whichever comes first, and closes when the divider is held again
    if (!p.mmd_rst && !div_running_) open_run(t);
    if (!runs.empty() && runs.back().open) {
      DivRun& r = runs.back();
      if (r.kind == DivRun::kRace && s != kSearch && !p.mmd_rst) r.aborted = true;
      if (!p.mmd_rst) { r.v_sum += loop->vtune_v(); ++r.v_n; }
      if (p.mmd_rst) end_run();
    }
    // acquisition: from rstb's rise to lock
    if (p.rstb && !prev_.rstb) acqs.push_back(Acq{t});
    if (!acqs.empty() && acqs.back().open) {
      Acq& a = acqs.back();
      const double v = loop->vtune_v();
      a.v_min = std::min(a.v_min, v);
      a.v_max = std::max(a.v_max, v);
      if (p.locked || !p.rstb || t - a.t_close_s > 3e-6) a.open = false;
    }
    prev_ = p;
  }
  void on_fb(double t) {
    if (acqs.empty() || !std::isnan(acqs.back().fb_offset_s) || !acqs.back().open) return;
    const double prev_ref = edges.ref_s.empty() ? -1 : edges.ref_s.back();
    const double next_ref = loop->ref.rise_s(loop->next_ref_index());
    acqs.back().fb_offset_s = (t - prev_ref < next_ref - t) ? t - prev_ref : t - next_ref;
  }
  void on_div() {
    if (!div_running_) open_run(loop->t_s());
    if (!runs.back().open || runs.back().aborted) return;
    runs.back().edge_cyc.push_back(loop->div_edge_cyc());
  }
  void open_run(double t) {
    const CtrlPins& p = loop->pins();
    const int s = ctrl->probe().state;
    DivRun r;
    r.t_s = t;
    r.band = p.band;
    r.hold = p.hold;
    r.state = s;
    r.fcw = fcw;
    r.int_mode = int_mode;
    r.kind = (s == kSearch && p.hold >= 1 && p.hold <= 4) ? DivRun::kRace : s == kAcq ? DivRun::kLoop : DivRun::kCfgRun;
    runs.push_back(r);
    div_running_ = true;
  }
  void end_run() {
    DivRun& r = runs.back();
    r.open = false;
    div_running_ = false;
    if (r.kind == DivRun::kRace) races.push_back(r);
  }

  const Char& c_;
  const IcpTable& table_;
  CtrlPins prev_;
  bool div_running_ = false;           // a run is open for the present release of the divider
};

// A race's counts against the FCW it should have run: every cycle from edge 0 (the release) on, the trimmed one
// included: how many were counted, how many differ, and the first that differs.
struct RaceCheck { long cycles = 0, wrong = 0, first_wrong = -1; };
RaceCheck check_race_counts(const DivRun& r) {
  RaceCheck rc;
  for (size_t i = 1; i < r.edge_cyc.size(); ++i) {
    const long n = std::lround(r.edge_cyc[i] - r.edge_cyc[i - 1]);   // cycle i: edge i - 1 to edge i
    ++rc.cycles;
    if (n != race_count(r.fcw, static_cast<long>(i), r.int_mode)) {
      ++rc.wrong;
      if (rc.first_wrong < 0) rc.first_wrong = static_cast<long>(i);
    }
  }
  return rc;
}

// ---- the bench ------------------------------------------------------------------------------------------------
class LogicBench {
 public:
  LogicBench(const Char& c, const IcpTable& t) : c(c), table(t), plan(c), f_ref(c.need("f_ref_hz")), vdd(c.vdd_v()) {}

  const Char& c;
  const IcpTable& table;
  Plan plan;
  const double f_ref, vdd;
  long races_checked = 0, races_wrong = 0, cycles_checked = 0;
  // the tap's settling (docs/notes/99): each completed race's mean vtune against its tap
  double worst_tap_pct = 0;
  long window_outward = 0, races_tap = 0;
  std::string worst_tap_race;

  std::unique_ptr<Run> run(uint64_t seed) { return std::make_unique<Run>(c, table, seed); }

  // every race that ended: its counts against the FCW in force
  void audit_races(const Run& r, const char* where) {
    long wrong = 0, n = 0;
    for (const DivRun& race : r.races) {
      const RaceCheck rc = check_race_counts(race);
      ++n;
      cycles_checked += rc.cycles;
      if (rc.wrong) {
        ++wrong;
        note("race at %.3f us (band %d, hold %d): %ld of %ld cycles differ from FCW 0x%06X, first at cycle %ld",
             (race.t_s - r.t_reset_s) * 1e6, race.band, race.hold, rc.wrong, rc.cycles, race.fcw, rc.first_wrong);
        if (wrong == 1) {                 // the first wrong race: its counts beside the FCW's
          std::string seen, want;
          for (size_t i = 1; i < race.edge_cyc.size() && i < 17; ++i) {
            seen += " " + std::to_string(std::lround(race.edge_cyc[i] - race.edge_cyc[i - 1]));
            want += " " + std::to_string(race_count(race.fcw, static_cast<long>(i), race.int_mode));
          }
          note("  cycles 1-16 counted%s; the FCW gives%s", seen.c_str(), want.c_str());
        }
      }
    }
    races_checked += n;
    races_wrong += wrong;
    for (const DivRun& race : r.races) {
      if (race.aborted || race.v_n == 0) continue;
      const double tap = plan.cp.tap_v(race.hold), v = race.v_sum / race.v_n;
      const double pct = 100 * (plan.vco.f_band_hz(race.band, v) / plan.vco.f_band_hz(race.band, tap) - 1);
      ++races_tap;
      if (std::fabs(pct) > std::fabs(worst_tap_pct)) {
        worst_tap_pct = pct;
        char buf[160];
        std::snprintf(buf, sizeof buf, "band %d at hold %d (%s): vtune %+.1f mV from its tap", race.band, race.hold,
                      where, 1e3 * (v - tap));
        worst_tap_race = buf;
      }
      // the window test's taps must not be read outside the window: hold 1 from above, hold 3 from below
      if ((race.hold == 1 && v < tap - 1e-3) || (race.hold == 3 && v > tap + 1e-3)) ++window_outward;
    }
    check(wrong == 0, "%s: each of %ld races counted the FCW in force (Nint + its carries, search mode)", where, n);
  }

  // wait for lock after the write at t_from; then the lock's checks
  struct LockSeen { bool locked = false; double t_us = kNaN; int band = -1; double v = kNaN, ferr_khz = kNaN; };
  LockSeen expect_lock(Run& r, const char* what, double t_from, int want_band = -1) {
    LockSeen ls;
    const bool got = r.run_until([&] { return r.pins().locked; }, t_from + kLockLimitS);
    ls.t_us = (r.t() - t_from) * 1e6;
    if (!check(got, "%s: locked_o within 20 us of the write (%.2f us; state %s, band_err %d, lol %d)", what,
               got ? ls.t_us : kLockLimitS * 1e6, state_name(r.state()), r.pins().band_err, r.pins().lol))
      return ls;
    ls.locked = true;
    ls.band = r.pins().band;
    // frequency and lock point: the microsecond ending 3 us after locked_o
    const double t1 = r.t() + 3e-6, t0 = t1 - 1e-6;
    r.run_for(3e-6 + 2 / f_ref);
    ls.ferr_khz = r.freq_err_hz(t0, t1) / 1e3;
    ls.v = r.mean_vtune(t0, t1);
    check(std::fabs(ls.ferr_khz) * 1e3 < kFreqTolHz && r.pins().locked,
          "%s: %.4f MHz, mean over 1 us within 100 kHz (%+.2f kHz), still locked", what, r.f_target_hz() / 1e6,
          ls.ferr_khz);
    check(ls.v > 0.25 * vdd && ls.v < 0.75 * vdd, "%s: band %d, lock point vtune %.3f V inside the tuning window "
          "0.25-0.75 VDD", what, ls.band, ls.v);
    if (want_band >= 0) check(ls.band == want_band, "%s: band %d (expected %d)", what, ls.band, want_band);
    const uint32_t st = r.read(reg::kStatus);
    check((st & 1) && ((st >> 8) & 0xF) == kTrack && ((st >> 4) & 0xF) == static_cast<uint32_t>(ls.band) &&
              ((st >> 16) & 0x1F) == static_cast<uint32_t>(r.pins().icp),
          "%s: STATUS 0x%06X: locked, Track, band %d, icp %d as the outputs", what, st, ls.band, r.pins().icp);
    // the pump code: the band's entry plus the channel term, which mango_regs computes serially (DR-27), against the
    // model's formula on the same table (integer mode: N is Nint.frac all the same, the register's)
    check(r.pins().icp == table.code(ls.band, r.fcw), "%s: icp %d = the pump table's code for band %d at FCW 0x%06X "
          "(%d)", what, r.pins().icp, ls.band, r.fcw, table.code(ls.band, r.fcw));
    // the acquisition that led to this lock
    if (!r.acqs.empty()) {
      const Acq& a = r.acqs.back();
      check(std::fabs(a.fb_offset_s) < kFbAlignS, "%s: the loop closed with its first fb edge %+.2f ns from its "
            "ref edge (within %.2f ns: the restart's trim, docs/notes/98, 120)", what, a.fb_offset_s * 1e9,
            kFbAlignS * 1e9);
      check(a.v_min > 0.15 * vdd && a.v_max < 0.85 * vdd, "%s: vtune %.3f-%.3f V during acquisition, inside the "
            "characterised 0.15-0.85 VDD", what, a.v_min, a.v_max);
    }
    return ls;
  }

  // the races of the search that follows a write at t_w: it restarts (band 8 at hold 2 first), runs every race on
  // the new FCW, and ends in Align (a lock) or band_err
  void expect_new_search(Run& r, const char* what, double t_w) {
    const size_t i0 = r.races_from(t_w);
    if (!check(i0 < r.races.size(), "%s: a search ran after the write", what)) return;
    const DivRun& first = r.races[i0];
    check(first.band == 8 && first.hold == 2 && !first.aborted,
          "%s: its first race: band %d at hold %d, %.2f us after the write (a new search starts at band 8, hold 2)",
          what, first.band, first.hold, (first.t_s - t_w) * 1e6);
    long n = 0, wrong = 0;
    for (size_t i = i0; i < r.races.size(); ++i) {
      ++n;
      if (r.races[i].fcw != r.fcw || check_race_counts(r.races[i]).wrong) ++wrong;
    }
    check(wrong == 0 && n >= 6, "%s: %ld races after the write, each on the new FCW 0x%06X alone", what, n, r.fcw);
  }
};

// ---- the cases --------------------------------------------------------------------------------------------------
using CaseFn = std::function<void(LogicBench&)>;

void case_reset(LogicBench& b) {
  auto r = b.run(11);
  // before any write: the registers' reset values and the outputs (a two-state simulator starts at 0: had the
  // reset not taken, p would read 0 and the FCW 0; docs/notes/93, 95)
  const CtrlPins p = r->pins();
  const CtrlProbe q = r->ctrl->probe();
  check(!p.en && !p.rstb && !p.dtc_en && p.mmd_rst && p.hold == 0 && p.p == 8 && p.e == 0xFF && !p.locked &&
            !p.lol && !p.band_err && !p.cfg_err,
        "outputs after power-on reset: en 0, rstb 0, mmd_rst 1, hold 0, p %d (Nint 24: the trim waits for the first "
        "fb edge, docs/notes/120), e 0x%02X", p.p, p.e);
  check(q.state == kIdle && q.dsm_nint == 24 && q.dsm_frac == 0, "sequencer Idle, dsm holds Nint %d frac %ld "
        "(the FCW's reset value, 24.0)", q.dsm_nint, q.dsm_frac);
  // the pump table and its channel term are the reset values (mango_ctrl_pkg, from model/icp_table.txt)
  const uint32_t ctrl = r->read(reg::kCtrl), fcw = r->read(reg::kFcw), ovr = r->read(reg::kBandOvr),
                 st = r->read(reg::kStatus), chan = r->read(reg::kChan);
  int icp_wrong = 0;
  for (int band = 0; band < 16; ++band)
    icp_wrong += r->read(reg::kIcp0 + 4 * band) != static_cast<uint32_t>(b.table.table[band]);
  const uint32_t icp0 = static_cast<uint32_t>(b.table.code(0, 0x180000));
  check(ctrl == 0x16 && fcw == 0x180000 && ovr == 0 && st == (icp0 << 16), "register reset values: CTRL 0x%02X, "
        "FCW 0x%06X, BAND_OVR 0x%X, STATUS 0x%06X (Idle, icp %u: band 0's code at 24.0)", ctrl, fcw, ovr, st, icp0);
  check(chan == b.table.chan_reg() && icp_wrong == 0, "ICP_TABLE and CHAN (0x%08X) reset to the pump table's values "
        "(%d of 16 entries differ; CHAN 0x%08X in the table)", chan, icp_wrong, b.table.chan_reg());
  // APB writes reach the table: another value in every entry and CHAN, read back, then the table again
  for (int band = 0; band < 16; ++band) r->write(reg::kIcp0 + 4 * band, static_cast<uint32_t>(31 - b.table.table[band]));
  r->write(reg::kChan, 0x12345678u & 0x1FFF00FFu);
  bool back = r->read(reg::kChan) == (0x12345678u & 0x1FFF00FFu);
  for (int band = 0; band < 16; ++band)
    back = back && r->read(reg::kIcp0 + 4 * band) == static_cast<uint32_t>(31 - b.table.table[band]);
  r->write_table();
  back = back && r->read(reg::kChan) == b.table.chan_reg();
  for (int band = 0; band < 16; ++band) back = back && r->read(reg::kIcp0 + 4 * band) == static_cast<uint32_t>(b.table.table[band]);
  check(back, "ICP_TABLE and CHAN written (other values, then the table's) and read back");
  // pslverr: a write to STATUS and an address outside the map; neither changes a register
  r->ctrl->apb_in(true, false, true, reg::kStatus, 0xFFFFFFFF);
  r->loop->run_ref_edges(1);
  r->ctrl->apb_in(true, true, true, reg::kStatus, 0xFFFFFFFF);
  const bool err1 = r->ctrl->pslverr();
  r->loop->run_ref_edges(1);
  r->ctrl->apb_in(true, false, true, 0x54, 0xFFFFFFFF);
  r->loop->run_ref_edges(1);
  r->ctrl->apb_in(true, true, true, 0x54, 0xFFFFFFFF);
  const bool err2 = r->ctrl->pslverr();
  r->loop->run_ref_edges(1);
  r->ctrl->apb_in(false, false, false, 0, 0);
  check(err1 && err2 && r->read(reg::kStatus) == (static_cast<uint32_t>(r->pins().icp) << 16) &&
            r->read(reg::kCtrl) == 0x16,
        "pslverr on a write to STATUS and to 0x54; nothing changed");
}

// a channel locked from reset (DR-3: the search races at Nint.frac, not at Nint)
void lock_from_reset(LogicBench& b, double mhz, uint64_t seed, const char* what) {
  auto r = b.run(seed);
  const uint32_t w = fcw_for(mhz * 1e6, b.f_ref);
  r->start(w);
  const auto ls = b.expect_lock(*r, what, r->t_start_s);
  if (!ls.locked) return;
  const CtrlProbe q = r->ctrl->probe();
  check(q.dsm_mode == 0 && q.dsm_nint == static_cast<int>(w >> 16) && q.dsm_frac == (w & 0xFFFF),
        "%s: the dsm in normal mode with FCW %d.%04lX", what, q.dsm_nint, q.dsm_frac);
  note("locked_o %.2f us after start (%.2f us from reset); %zu races", ls.t_us, (r->t() - r->t_reset_s) * 1e6 - 3,
       r->races.size());
  b.audit_races(*r, what);
}

void case_dr3(LogicBench& b) {
  lock_from_reset(b, 2391.0, 21, "2391 MHz");
  lock_from_reset(b, 2441.7, 22, "2441.7 MHz");
  lock_from_reset(b, 2489.0, 23, "2489 MHz");
}

void case_dr8(LogicBench& b) {
  // frac 0 at Nint 24 (2400.0008 MHz) and frac 0xFFFF at Nint 23 (2399.9992 MHz), dither on: the dither's d in
  // {0, 1} rides on frac, so 0 never needs a negative carry and 0xFFFF + 1 carries (DR-8)
  for (uint32_t w : {0x180000u, 0x17FFFFu}) {
    auto r = b.run(30 + w % 7);
    const std::string what = "FCW 0x" + std::string(w == 0x180000u ? "180000 (frac 0)" : "17FFFF (frac 0xFFFF)");
    r->start(w);
    const auto ls = b.expect_lock(*r, what.c_str(), r->t_start_s);
    if (!ls.locked) continue;
    const CtrlProbe q = r->ctrl->probe();
    check(q.dsm_frac == (w & 0xFFFF) && q.dsm_mode == 0, "%s: the dsm holds frac 0x%04lX, normal mode (dither on)",
          what.c_str(), q.dsm_frac);
  }
}

void case_dtc_off(LogicBench& b) {
  auto r = b.run(41);
  const uint32_t w = fcw_for(2441.7e6, b.f_ref);
  r->start(w, reg::kEn | reg::kDitherEn | reg::kAutoRelock);
  const auto ls = b.expect_lock(*r, "2441.7 MHz, DTC off", r->t_start_s);
  if (!ls.locked) return;
  const int e0 = r->pins().e;
  bool frozen = true;
  r->run_until([&] { frozen = frozen && r->pins().e == e0; return false; }, r->t() + 1e-6);
  check(r->ctrl->probe().dsm_mode == 1 && frozen, "2441.7 MHz, DTC off: the dsm in DTC-off mode, E frozen at 0x%02X "
        "(the carry live: the frequency above)", e0);
  // integer mode alone holds the carry: the FCW of 2441.7 MHz then locks at Nint f_ref = 2400 MHz
  auto ri = b.run(42);
  ri->start(w, reg::kEn | reg::kDtcEn | reg::kIntMode | reg::kAutoRelock);
  const auto li = b.expect_lock(*ri, "FCW of 2441.7 MHz, integer mode", ri->t_start_s);
  if (!li.locked) return;
  check(ri->ctrl->probe().dsm_mode == 3, "integer mode: the dsm in integer mode (carry 0): locked at 2400 MHz, not "
        "2441.7");
  b.audit_races(*ri, "integer mode");
}

// second review case 3: a channel 19 MHz above a band's centre locks on the band whose centre is nearer
void case_nearer(LogicBench& b) {
  const int b0 = b.plan.nearest(2430e6);
  const double f = b.plan.centre_hz(b0) + 19e6;
  const int want = b.plan.nearest(f);
  note("band %d centre %.2f MHz; channel %.2f MHz (19 MHz above); band %d %s, nearest centre: band %d (%.2f MHz "
       "from it)", b0, b.plan.centre_hz(b0) / 1e6, f / 1e6, b0, b.plan.passes(b0, f) ? "passes the window test too"
       : "does not pass the window test", want, std::fabs(b.plan.centre_hz(want) - f) / 1e6);
  note("the nearer-band race's threshold f_%d(tap 4) lies %.1f MHz above the centre; half the step to band %d: "
       "%.1f MHz", b0, (b.plan.vco.f_band_hz(b0, b.plan.cp.tap_v(4)) - b.plan.centre_hz(b0)) / 1e6, b0 + 1,
       (b.plan.centre_hz(b0 + 1) - b.plan.centre_hz(b0)) / 2e6);
  auto r = b.run(51);
  r->start(fcw_for(f, b.f_ref));
  b.expect_lock(*r, "19 MHz above a band's centre", r->t_start_s, want);
  b.audit_races(*r, "19 MHz above a band's centre");
}

// a channel that no band reaches: band_err; from reset the loop parks open; after a lock the last good lock is kept
void case_unreachable(LogicBench& b) {
  const double hi = std::ceil(b.plan.reach_hi_hz() / 1e6 + 20) * 1e6, lo = std::floor(b.plan.reach_lo_hz() / 1e6 - 20) * 1e6;
  note("the bands reach %.1f-%.1f MHz over 0.15-0.85 VDD; unreachable channels %.0f and %.0f MHz",
       b.plan.reach_lo_hz() / 1e6, b.plan.reach_hi_hz() / 1e6, lo / 1e6, hi / 1e6);
  {
    auto r = b.run(61);
    r->start(fcw_for(hi, b.f_ref));
    const bool err = r->run_until([&] { return r->pins().band_err; }, r->t_start_s + kLockLimitS);
    check(err, "%.0f MHz from reset: band_err raised (%s)", hi / 1e6, after(err, r->t() - r->t_start_s).c_str());
    r->run_for(2e-6);
    const uint32_t st = r->read(reg::kStatus);
    check(r->state() == kPark && !r->pins().rstb && r->pins().hold == 2 && !r->pins().locked && (st & 4) &&
              ((st >> 8) & 0xF) == kPark,
          "%.0f MHz from reset, no lock before: parked open (state %s, rstb %d, hold %d), STATUS 0x%06X", hi / 1e6,
          state_name(r->state()), r->pins().rstb, r->pins().hold, st);
    b.audit_races(*r, "unreachable from reset");
  }
  {
    auto r = b.run(62);
    const uint32_t good = fcw_for(2441.7e6, b.f_ref);
    r->start(good);
    const auto first = b.expect_lock(*r, "2441.7 MHz before the unreachable write", r->t_start_s);
    if (!first.locked) return;
    r->write(reg::kFcw, fcw_for(lo, b.f_ref));
    const double t_w = r->t();
    const bool err = r->run_until([&] { return r->pins().band_err; }, t_w + kLockLimitS);
    check(err, "%.0f MHz written in lock: band_err raised (%s)", lo / 1e6, after(err, r->t() - t_w).c_str());
    // the last good lock: its FCW and band back, no search, band_err kept
    const size_t races0 = r->races.size();
    r->fcw = good;                        // the FCW the loop must go back to (the register keeps the written one)
    const bool relock = r->run_until([&] { return r->pins().locked; }, r->t() + kLockLimitS);
    r->run_for(3e-6);
    const double ferr = r->freq_err_hz(r->t() - 1e-6, r->t()) / 1e3;
    const uint32_t st = r->read(reg::kStatus), fr = r->read(reg::kFcw);
    check(relock && r->pins().band == first.band && std::fabs(ferr) < 100 && r->races.size() == races0,
          "the last good lock kept: locked again on band %d at 2441.7 MHz (%+.2f kHz), no race", r->pins().band, ferr);
    check(r->pins().band_err && (st & 4) && (st & 1), "band_err still set with the lock: STATUS 0x%06X (FCW register "
          "0x%06X, the written one)", st, fr);
    b.audit_races(*r, "unreachable after a lock");
    // second review case 2: an FCW write after band_err clears it and restarts the search
    r->write(reg::kFcw, fcw_for(2420e6, b.f_ref));
    const double t2 = r->t();
    r->after_write();
    check(!r->pins().band_err, "2420 MHz written after band_err: band_err cleared at the write");
    b.expect_lock(*r, "2420 MHz after band_err", t2);
    b.expect_new_search(*r, "2420 MHz after band_err", t2);
  }
}

// second review case 2: FCW writes during acquisition and during a search
void case_writes(LogicBench& b) {
  {
    auto r = b.run(71);
    r->start(fcw_for(2400e6, b.f_ref));
    const bool acq = r->run_until([&] { return r->state() == kAcq; }, r->t_start_s + kLockLimitS);
    if (check(acq, "2400 MHz: acquisition reached")) {
      r->run_for(0.3e-6);
      check(r->state() == kAcq, "2400 MHz: still acquiring 0.3 us after the loop closed (the write falls there)");
      r->write(reg::kFcw, fcw_for(2480e6, b.f_ref));
      const double t_w = r->t();
      b.expect_lock(*r, "2480 MHz written during acquisition", t_w);
      b.expect_new_search(*r, "2480 MHz written during acquisition", t_w);
      b.audit_races(*r, "write during acquisition");
    }
  }
  {
    auto r = b.run(72);
    r->start(fcw_for(2400e6, b.f_ref));
    // the write falls 0.3 us into the third race
    const bool third = r->run_until([&] { return !r->runs.empty() && r->runs.back().open &&
                                               r->runs.back().kind == DivRun::kRace && r->races.size() == 2; },
                                    r->t_start_s + kLockLimitS);
    if (check(third, "2400 MHz: the third race of its search reached")) {
      r->run_for(0.3e-6);
      const double t_w = r->t();
      r->write(reg::kFcw, fcw_for(2441.7e6, b.f_ref));
      b.expect_lock(*r, "2441.7 MHz written during a search", t_w);
      check(r->races.size() >= 3 && r->races[2].aborted, "the race running at the write was dropped (aborted, no "
            "decision taken from it)");
      b.expect_new_search(*r, "2441.7 MHz written during a search", t_w);
      b.audit_races(*r, "write during a search");
    }
  }
}

// an FCW outside N 16-30.99: cfg_err, not applied, nothing restarts
void case_cfg_err(LogicBench& b) {
  auto r = b.run(81);
  const uint32_t good = fcw_for(2441.7e6, b.f_ref);
  r->start(good);
  const auto ls = b.expect_lock(*r, "2441.7 MHz", r->t_start_s);
  if (!ls.locked) return;
  const size_t runs0 = r->runs.size();
  for (uint32_t w : {0x1F0000u, 0x0FFFFFu, 0x200000u | good, 0x80000000u | good}) {
    r->write(reg::kFcw, w);
    r->run_for(1e-6);
    const uint32_t st = r->read(reg::kStatus), fr = r->read(reg::kFcw);
    check((st & 8) && r->pins().cfg_err && fr == good && r->pins().locked && r->runs.size() == runs0 &&
              r->state() == kTrack,
          "FCW 0x%08X (N %s) refused: cfg_err, FCW reads 0x%06X, still locked in Track, no divider restart", w,
          w == 0x1F0000u ? "31.0" : w == 0x0FFFFFu ? "15.99" : "with a bit above 20", fr);
  }
  const double ferr = r->freq_err_hz(r->t() - 1e-6, r->t()) / 1e3;
  check(std::fabs(ferr) < 100, "after the refused writes: still 2441.7 MHz (%+.2f kHz)", ferr);
  // the top of the range is accepted: 30.99998 clears cfg_err and restarts; no band reaches it
  r->write(reg::kFcw, 0x1EFFFF);
  const double t_w = r->t();
  r->after_write();
  check(!r->pins().cfg_err, "FCW 0x1EFFFF (N 30.99998) accepted: cfg_err cleared");
  const bool err = r->run_until([&] { return r->pins().band_err; }, t_w + kLockLimitS);
  check(err, "N 30.99998 (3100 MHz): band_err raised (%s)", after(err, r->t() - t_w).c_str());
}

// loss of lock: the reference jumps 25 ns late (a reference switch-over), two and a half fb cycles to slip
void lol_case(LogicBench& b, bool auto_relock) {
  const char* what = auto_relock ? "loss of lock, auto_relock" : "loss of lock, no auto_relock";
  auto r = b.run(auto_relock ? 91 : 92);
  const uint32_t w = fcw_for(2441.7e6, b.f_ref);
  r->start(w, reg::kEn | reg::kDtcEn | reg::kDitherEn | (auto_relock ? reg::kAutoRelock : 0u));
  const auto ls = b.expect_lock(*r, "2441.7 MHz", r->t_start_s);
  if (!ls.locked) return;
  const long k = r->loop->next_ref_index();
  r->loop->ref.step_from(k, 25e-9);
  const double t_j = r->loop->ref.rise_s(k);
  const size_t races0 = r->races.size();
  const bool lost = r->run_until([&] { return r->pins().lol; }, t_j + 3e-6);
  check(lost && !r->pins().locked, "%s: lol raised %.2f us after a 25 ns reference jump, locked_o low", what,
        (r->t() - t_j) * 1e6);
  if (!lost) return;
  const double t_l = r->t();
  const auto again = b.expect_lock(*r, what, t_l);
  if (auto_relock) {
    check(r->races.size() > races0, "%s: a new search after the loss (%zu races)", what, r->races.size() - races0);
    if (r->races.size() > races0) b.expect_new_search(*r, what, t_l);
  } else {
    check(r->races.size() == races0 && r->acqs.size() == 1, "%s: no search; the loop stayed closed and locked "
          "again", what);
  }
  check(again.locked && !r->pins().lol, "%s: lol cleared by the new lock", what);
  b.audit_races(*r, what);
}

void case_lol(LogicBench& b) {
  lol_case(b, true);
  lol_case(b, false);
}

// band override: the loop locks on the band written, with no search
void case_override(LogicBench& b) {
  const double f = 2441.7e6;
  const int near = b.plan.nearest(f);
  int ovr = -1;
  for (int d : {1, -1})
    if (near + d >= 0 && near + d <= 15 && b.plan.passes(near + d, f)) { ovr = near + d; break; }
  if (ovr < 0) ovr = near;
  note("2441.7 MHz: nearest band %d; override band %d (lock point %.3f V)", near, ovr, b.plan.v_lock(ovr, f));
  auto r = b.run(101);
  r->write(reg::kBandOvr, 0x10u | static_cast<uint32_t>(ovr));
  r->start(fcw_for(f, b.f_ref));
  b.expect_lock(*r, "band override", r->t_start_s, ovr);
  check(r->races.empty(), "band override: no race (%zu)", r->races.size());
}


// DR-26: an oscillator off the channel with its tuning railed reads unlocked. The oscillator's tuning is held at the
// end of its characterised window (0.15 VDD when it runs above the channel, 0.85 VDD below: Loop::clamp_tuning, as if
// vtune had reached a rail there) on the band nearest 2441.7 MHz, forced by BAND_OVR (no search), the channel placed
// 0.5, 5 or 20 MHz beyond the band's frequency there; auto_relock off, so that the loop stays closed after lol. The
// phase error then ramps (0.5 MHz: 2 ps a cycle) and the width discriminator (pfd_wide_i) reads it, here at its
// widest threshold over the corners.
constexpr double kRailedLimitS = 10e-6;    // lol within 10 us of the start write
constexpr double kRailedRunS = 20e-6;      // locked_o read over 20 us
// The discriminator's threshold at its extremes over the corners (lockdisc bench, 2026-12-21: threshold_ps 285 at ff,
// threshold_max_ps 545 at ss): the railed cases run at the widest, the lock-held cases at the narrowest.
constexpr double kWideThresholdMaxS = 545e-12;
constexpr double kWideThresholdMinS = 285e-12;

void railed_case(LogicBench& b, double off_hz, bool above, uint64_t seed) {
  const int band = b.plan.nearest(2441.7e6);
  const double v_rail = (above ? 0.15 : 0.85) * b.vdd;
  const double f_rail = b.plan.vco.f_band_hz(band, v_rail);
  const double f_ch = above ? f_rail - off_hz : f_rail + off_hz;
  char what[96];
  std::snprintf(what, sizeof what, "oscillator %.1f MHz %s the channel", off_hz / 1e6, above ? "above" : "below");
  auto r = b.run(seed);
  r->loop->pfd.wide_threshold_s = kWideThresholdMaxS;
  r->loop->clamp_tuning(above ? v_rail : -1e9, above ? 1e9 : v_rail);
  r->write(reg::kBandOvr, 0x10u | static_cast<uint32_t>(band));
  r->start(fcw_for(f_ch, b.f_ref), reg::kEn | reg::kDtcEn | reg::kDitherEn);
  double t_lol = kNaN, t_locked = 0, t_prev = r->t(), t_first_wide = kNaN;
  bool locked_after_lol = false;
  r->run_until([&] {
    const double t = r->t();
    if (r->pins().locked) t_locked += t - t_prev;
    t_prev = t;
    if (std::isnan(t_first_wide) && r->loop->pfd.wide) t_first_wide = t;
    if (std::isnan(t_lol) && r->pins().lol) t_lol = t;
    if (!std::isnan(t_lol) && r->pins().locked) locked_after_lol = true;
    return false;
  }, r->t_start_s + kRailedRunS);
  const double fe = r->freq_err_hz(r->t() - 1e-6, r->t()) / 1e6;
  note("%s: band %d at %.3f V (%.2f MHz), channel %.2f MHz; mean frequency error over the last us %+.2f MHz, "
       "vtune %.3f V", what, band, v_rail, f_rail / 1e6, f_ch / 1e6, fe, r->loop->vtune_v());
  check(!std::isnan(t_lol) && t_lol - r->t_start_s <= kRailedLimitS, "%s: lol %s (within %.0f us)", what,
        std::isnan(t_lol) ? "never raised" : (std::to_string((t_lol - r->t_start_s) * 1e6).substr(0, 5) +
                                                " us after the start write").c_str(), kRailedLimitS * 1e6);
  check(!locked_after_lol && !r->pins().locked, "%s: locked_o low from lol on (locked %.2f of %.0f us in all; the "
        "first wide cycle %.2f us after the write)", what, t_locked * 1e6, kRailedRunS * 1e6,
        (t_first_wide - r->t_start_s) * 1e6);
}

// The same from lock (the review's case: locked read high 37.2 of 40 us): 2441.7 MHz locked with auto_relock off,
// then the oscillator's tuning held where it runs 0.5, 5 or 20 MHz above (or below) the channel, as if its tuning
// had railed there; the count of fb edges sees no slip for tens of us at 0.5 MHz, the phase error's run does.
void railed_from_lock(LogicBench& b, double off_hz, bool above, uint64_t seed) {
  char what[96];
  std::snprintf(what, sizeof what, "from lock, oscillator held %.1f MHz %s", off_hz / 1e6, above ? "above" : "below");
  auto r = b.run(seed);
  r->loop->pfd.wide_threshold_s = kWideThresholdMaxS;
  r->start(fcw_for(2441.7e6, b.f_ref), reg::kEn | reg::kDtcEn | reg::kDitherEn);
  const auto ls = b.expect_lock(*r, what, r->t_start_s);
  if (!ls.locked) return;
  const double v = lock_vtune(b.plan.vco, ls.band, 2441.7e6 + (above ? off_hz : -off_hz), b.vdd);
  if (!check(!std::isnan(v), "%s: band %d reaches it", what, ls.band)) return;
  r->loop->clamp_tuning(above ? v : -1e9, above ? 1e9 : v);
  const double t_c = r->t();
  double t_lol = kNaN, t_locked = 0, t_prev = t_c;
  bool locked_after_lol = false;
  r->run_until([&] {
    const double t = r->t();
    if (r->pins().locked) t_locked += t - t_prev;
    t_prev = t;
    if (std::isnan(t_lol) && r->pins().lol) t_lol = t;
    if (!std::isnan(t_lol) && r->pins().locked) locked_after_lol = true;
    return false;
  }, t_c + kRailedRunS);
  check(!std::isnan(t_lol) && t_lol - t_c <= kRailedLimitS, "%s: lol %s (within %.0f us), tuning held at %.3f V",
        what, std::isnan(t_lol) ? "never raised" : (std::to_string((t_lol - t_c) * 1e6).substr(0, 5) +
                                                    " us after the oscillator was moved").c_str(),
        kRailedLimitS * 1e6, v);
  check(!locked_after_lol && !r->pins().locked, "%s: locked_o low from lol on (locked %.2f of the %.0f us after the "
        "move)", what, t_locked * 1e6, kRailedRunS * 1e6);
}

void case_railed(LogicBench& b) {
  uint64_t seed = 111;
  for (double off : {0.5e6, 5e6, 20e6})
    for (bool above : {true, false}) railed_case(b, off, above, seed++);
  for (double off : {0.5e6, 5e6, 20e6})
    for (bool above : {true, false}) railed_from_lock(b, off, above, seed++);
}

// DR-26: lock held with the discriminator in: 100 us locked at 2441.7 MHz with the DTC on and off (its residual:
// about 15 ps and +-205 ps), at the PFD's shortest and longest reset widths over the corners (185 and 360 ps; the
// reset's overlap is not in up XOR dn), with the discriminator at its narrowest threshold over the corners
void case_lock_held(LogicBench& b) {
  uint64_t seed = 121;
  for (bool dtc : {true, false})
    for (double reset_s : {185e-12, 360e-12}) {
      char what[96];
      std::snprintf(what, sizeof what, "2441.7 MHz, DTC %s, reset %.0f ps", dtc ? "on" : "off", reset_s * 1e12);
      auto r = b.run(seed++);
      r->loop->pfd.reset_up_s = r->loop->pfd.reset_dn_s = reset_s;
      r->loop->pfd.wide_threshold_s = kWideThresholdMinS;
      r->start(fcw_for(2441.7e6, b.f_ref), reg::kEn | reg::kDitherEn | reg::kAutoRelock | (dtc ? reg::kDtcEn : 0u));
      const auto ls = b.expect_lock(*r, what, r->t_start_s);
      if (!ls.locked) continue;
      const double t0 = r->t();
      bool held = true;
      long cycles = 0, wide = 0;
      double w_max = 0;
      r->run_until([&] {
        held = held && r->pins().locked && !r->pins().lol;
        ++cycles;
        wide += r->loop->pfd.wide;
        w_max = std::max(w_max, r->loop->pfd.last_width_s);
        return false;
      }, t0 + 100e-6);
      check(held, "%s: locked_o held and lol low for 100 us (%ld cycles: %ld read wide, widest up XOR dn %.0f ps "
            "against the threshold %.0f ps)", what, cycles, wide, w_max * 1e12, r->loop->pfd.wide_threshold_s * 1e12);
    }
}

// R2-3 where the window test does not decide (make -C tb nearer-both [LB_CHAR=../tests/cases/ss]; not in the bench's
// row): channels 35, 45, 55 and 65 % of the way from a band's centre to the next, where both bands pass the window
// test, so that only the nearer-band race at the fourth tap picks the band. The race's threshold is f_b(tap 4), which
// the logic cannot move; where it lies past the half-way point, channels between the two lock on the farther band.
void case_nearer_both(LogicBench& b) {
  uint64_t seed = 151;
  for (double f0 : {2410e6, 2430e6, 2460e6}) {
    const int lo = b.plan.nearest(f0);
    if (lo >= 15) continue;
    const double c0 = b.plan.centre_hz(lo), c1 = b.plan.centre_hz(lo + 1);
    const double th = b.plan.vco.f_band_hz(lo, b.plan.cp.tap_v(4));
    note("bands %d and %d: centres %.2f and %.2f MHz; the race's threshold f_%d(tap 4) %.2f MHz, %.0f %% of the way "
         "(half-way %.2f MHz)", lo, lo + 1, c0 / 1e6, c1 / 1e6, lo, th / 1e6, 100 * (th - c0) / (c1 - c0),
         0.5 * (c0 + c1) / 1e6);
    for (double frac : {0.35, 0.45, 0.55, 0.65}) {
      const double f = c0 + frac * (c1 - c0);
      char what[96];
      std::snprintf(what, sizeof what, "%.2f MHz (%.0f %% from band %d to %d)", f / 1e6, 100 * frac, lo, lo + 1);
      if (!(b.plan.passes(lo, f) && b.plan.passes(lo + 1, f))) {
        note("%s: not both in the window test's range, skipped", what);
        continue;
      }
      auto r = b.run(seed++);
      r->start(fcw_for(f, b.f_ref));
      b.expect_lock(*r, what, r->t_start_s, frac < 0.5 ? lo : lo + 1);
    }
  }
}
}  // namespace

int main(int argc, char** argv) {
  Options o;
  for (int i = 1; i < argc; ++i) {
    const std::string a = argv[i];
    if (a == "--char" && i + 1 < argc) o.char_dir = argv[++i];
    else if (a == "--icp-table" && i + 1 < argc) o.icp_table = argv[++i];
    else if (a == "--nearer-both") o.nearer_both = true;
    else {
      std::fprintf(stderr, "usage: logic_bench --char DIR --icp-table FILE [--nearer-both]\n");
      return 2;
    }
  }
  if (o.char_dir.empty() || o.icp_table.empty()) {
    std::fprintf(stderr, "usage: logic_bench --char DIR --icp-table FILE\n");
    return 2;
  }
  std::printf("logic bench: mango_ctrl (Verilated) in the C++ loop model\n");
  std::unique_ptr<Char> c;
  std::unique_ptr<IcpTable> table;
  try {
    c = std::make_unique<Char>(read_char(o.char_dir));
    c->require_all_bands_and_codes();
    table = std::make_unique<IcpTable>(IcpTable::load(o.icp_table));
  } catch (const std::exception& e) {
    std::printf("FAIL the characterisation or the pump table could not be read: %s\n", e.what());
    std::printf("BENCH FAIL\nfailures = 1\n");
    return 0;
  }
  const bool standin = c->run.find("stand-in") != std::string::npos;
  std::printf("characterisation: %s,%s\n", o.char_dir.c_str(), c->run.c_str());
  if (standin)
    std::printf("  THE STAND-IN FOLDER (not a simulation): tests/cases/tt, a tt run of benches/characterise.py, is not "
                "in this tree yet\n");
  std::printf("pump table: %s (%s)\n", o.icp_table.c_str(), table->source.substr(0, 60).c_str());

  g_latency = static_cast<int>(c->need("carry_latency_cycles"));
  LogicBench b(*c, *table);
  const std::vector<std::pair<const char*, CaseFn>> all_cases = {
      {"power-on reset: outputs, register reset values (the pump table's), APB writes, pslverr", case_reset},
      {"DR-3: 2391, 2441.7 and 2489 MHz locked from reset", case_dr3},
      {"DR-8: frac 0 and 0xFFFF with dither", case_dr8},
      {"DR-3: DTC off (the carry live) and integer mode (the carry held)", case_dtc_off},
      {"second review case 3: 19 MHz above a band's centre, the nearer band", case_nearer},
      {"a channel that no band reaches: band_err, the last good lock kept", case_unreachable},
      {"second review case 2: FCW writes during acquisition and during a search", case_writes},
      {"an FCW outside N 16-30.99: cfg_err, nothing lost", case_cfg_err},
      {"loss of lock and relock", case_lol},
      {"band override", case_override},
      {"DR-26: an oscillator 0.5, 5 and 20 MHz above and below the channel, tuning railed: lol, locked low",
       case_railed},
      {"DR-26: lock held 100 us, DTC on and off, PFD reset 185 and 360 ps", case_lock_held},
  };
  const std::vector<std::pair<const char*, CaseFn>> nearer_cases = {
      {"R2-3 where the window test does not decide: 35-65 % between two bands' centres", case_nearer_both},
  };
  const auto& cases = o.nearer_both ? nearer_cases : all_cases;
  for (const auto& [name, fn] : cases) {
    std::printf("--- %s\n", name);
    g_case_failures = 0;
    try {
      fn(b);
    } catch (const std::exception& e) {
      check(false, "the case could not run: %s", e.what());
    }
    std::printf("case %s: %s\n", g_case_failures ? "FAIL" : "pass", name);
  }
  std::printf("--- every race seen\n");
  g_case_failures = 0;
  check(b.races_wrong == 0, "%ld races, %ld divider cycles counted against the FCW in force: %ld races wrong",
        b.races_checked, b.cycles_checked, b.races_wrong);
  check(std::fabs(b.worst_tap_pct) < 0.1, "each race's mean vtune within 0.1 %% of its tap's frequency (the race's "
        "resolution, docs/logic.md): worst %+.3f %%, %s (docs/notes/99)", b.worst_tap_pct, b.worst_tap_race.c_str());
  check(b.window_outward == 0, "no window-test race read outside 0.3-0.7 VDD (hold 1 from above, hold 3 from "
        "below): %ld of %ld races", b.window_outward, b.races_tap);
  std::printf("%s\n", g_failures ? "BENCH FAIL" : "BENCH PASS");
  std::printf("failures = %d\n", g_failures);
  return 0;
}
