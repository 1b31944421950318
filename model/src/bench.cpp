// bench.cpp - shared by the tasks and the tests (bench.hpp).
#include "bench.hpp"

#include <cmath>
#include <limits>
#include <random>
#include <stdexcept>
#include <string>

#include "plan.hpp"
#include "spectrum.hpp"

void attach(Loop& l, Edges& e) {
  l.on_ref_edge = [&l, &e](long, double t) {
    e.ref_s.push_back(t);
    e.ref_cyc.push_back(l.vco_phase_cyc());
    e.ref_vtune_v.push_back(l.vtune_v());
  };
  l.on_fb_edge = [&e](double t) { e.fb_s.push_back(t); };
}

std::vector<std::pair<double, double>> phase_errors(const Edges& e, double from_s, double to_s) {
  std::vector<std::pair<double, double>> pe;
  size_t j = 0;
  for (double r : e.ref_s) {
    if (r < from_s || r >= to_s) continue;
    while (j + 1 < e.fb_s.size() && std::fabs(e.fb_s[j + 1] - r) < std::fabs(e.fb_s[j] - r)) ++j;
    if (!e.fb_s.empty() && std::fabs(e.fb_s[j] - r) < 5e-9) pe.emplace_back(r, 1e12 * (e.fb_s[j] - r));
  }
  return pe;
}

double mean_f_hz(const Edges& e, double from_s, double to_s) {
  long a = -1, b = -1;
  for (size_t k = 0; k < e.ref_s.size(); ++k)
    if (e.ref_s[k] >= from_s && e.ref_s[k] < to_s) {
      if (a < 0) a = static_cast<long>(k);
      b = static_cast<long>(k);
    }
  if (a < 0 || b <= a) return std::numeric_limits<double>::quiet_NaN();
  return (e.ref_cyc[b] - e.ref_cyc[a]) / (e.ref_s[b] - e.ref_s[a]);
}

std::unique_ptr<Bench> near_lock(const Char& c, uint32_t fcw, int band, int icp, bool dtc_on) {
  auto b = std::make_unique<Bench>();
  b->setup.band = band;
  b->setup.icp = icp;
  b->setup.fcw = fcw;
  b->setup.dtc_on = dtc_on;
  b->setup.dither = true;
  b->setup.rstb = false;
  b->f_hz = fcw_f_hz(fcw, c.need("f_ref_hz"));
  b->ctrl = make_dsm_ctrl(static_cast<int>(c.need("carry_latency_cycles")), &b->setup);
  b->loop = std::make_unique<Loop>(c, *b->ctrl);
  Loop& l = *b->loop;
  l.reset(true);
  l.reset(false);
  b->v_lock = lock_vtune(l.vco, band, b->f_hz, c.vdd_v());
  if (!std::isfinite(b->v_lock))
    throw std::runtime_error("band " + std::to_string(band) + " cannot reach " + std::to_string(b->f_hz / 1e6) + " MHz");
  l.set_filter_v(b->v_lock);
  attach(l, b->edges);
  l.run_until(100e-9);
  if (b->edges.fb_s.size() < 3) throw std::runtime_error("fewer than 3 fb edges in the first 100 ns");
  const double t_ref = b->edges.fb_s.back() + 1 / c.need("f_ref_hz");
  l.restart_ref(t_ref);
  l.run_until(t_ref - 1e-9);
  b->setup.rstb = true;
  l.refresh_pins();
  b->edges.clear();
  b->t_start_s = t_ref;
  return b;
}

std::unique_ptr<Bench> from_reset(const Char& c, uint32_t fcw, const ResetStart& rs) {
  auto b = std::make_unique<Bench>();
  const double f_ref = c.need("f_ref_hz");
  b->f_hz = fcw_f_hz(fcw, f_ref);
  b->ctrl = make_mango_ctrl(static_cast<int>(c.need("carry_latency_cycles")));
  b->loop = std::make_unique<Loop>(c, *b->ctrl);
  Loop& l = *b->loop;
  std::mt19937_64 rng(rs.seed);
  std::uniform_real_distribution<double> u(0.0, 1.0);
  l.vco.phase_cyc = u(rng);                 // the VCO's phase at power-up
  l.restart_ref(u(rng) / f_ref);            // the reference's first edge within its first period
  l.set_filter_v(0.0);                      // power-on: every capacitor discharged
  attach(l, b->edges);
  l.reset(true);
  l.run_until(50e-9);
  l.reset(false);
  b->t_start_s = l.t_s();
  l.run_ref_edges(4);                       // the logic's reset synchroniser lets go after two clk_ref edges
  std::vector<std::pair<uint8_t, uint32_t>> writes;
  if (rs.table || rs.icp >= 0) {
    for (int band = 0; band < 16; ++band)
      writes.emplace_back(reg::kIcp0 + 4 * band, static_cast<uint32_t>(rs.icp >= 0 ? rs.icp : rs.table->table[band]));
    writes.emplace_back(reg::kChan, rs.icp >= 0 ? (static_cast<uint32_t>(24 * 256) << 16) : rs.table->chan_reg());
  }
  if (rs.band >= 0) writes.emplace_back(reg::kBandOvr, 0x10u | static_cast<uint32_t>(rs.band));
  writes.emplace_back(reg::kFcw, fcw);
  for (auto& [addr, data] : writes) l.apb_write(addr, data);
  l.apb_write(reg::kCtrl, reg::kEn | (rs.dtc_on ? reg::kDtcEn : 0u) | reg::kDitherEn | reg::kAutoRelock | reg::kStart);
  for (auto& [addr, data] : writes) {       // read back (during the bias settling: it moves nothing)
    const uint32_t got = l.apb_read(addr);
    if (got != data)
      throw std::runtime_error("APB read-back of 0x" + std::to_string(addr) + ": " + std::to_string(got) + ", wrote " +
                               std::to_string(data));
  }
  return b;
}
