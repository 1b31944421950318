// plan.cpp - frequency plan, pump table, the search rule (plan.hpp).
#include "plan.hpp"

#include <unistd.h>

#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>

uint32_t fcw_for(double f_hz, double f_ref_hz) {
  const double n = f_hz / f_ref_hz;
  const double nint = std::floor(n);
  long frac = static_cast<long>(std::floor((n - nint) * 65536 - 0.5 + 0.5));
  frac = std::min(65535L, std::max(0L, frac));
  return (static_cast<uint32_t>(nint) << 16) | static_cast<uint32_t>(frac);
}

double fcw_f_hz(uint32_t fcw, double f_ref_hz) {
  return f_ref_hz * ((fcw >> 16) + ((fcw & 0xFFFF) + 0.5) / 65536.0);
}

int IcpTable::code(int band, uint32_t fcw) const {
  const int64_t n = (fcw >> 8) & 0x1FFF;                          // Q5.8
  const int64_t prod = static_cast<int64_t>(slope_q34) * (n0_q58 - n);   // 12 fractional bits
  const int64_t term = (prod + 2048) >> 12;                         // arithmetic shift: floor
  const int64_t c = table.at(band) + term;
  return static_cast<int>(std::min<int64_t>(31, std::max<int64_t>(0, c)));
}

std::string IcpTable::default_path() {
  char buf[4096];
  const ssize_t n = readlink("/proc/self/exe", buf, sizeof buf - 1);
  std::string exe = n > 0 ? std::string(buf, n) : std::string("model/build/mango_model");
  std::string dir = exe.substr(0, exe.find_last_of('/'));          // .../model/build
  return dir.substr(0, dir.find_last_of('/')) + "/icp_table.txt";   // .../model/icp_table.txt
}

IcpTable IcpTable::load(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw InputError(path + ": cannot open (missing file)");
  IcpTable t;
  std::string line;
  int no = 0;
  std::array<bool, 16> seen{};
  bool have_slope = false, have_n0 = false;
  while (std::getline(f, line)) {
    ++no;
    if (no == 1) t.source = line;
    if (line.empty() || line[0] == '#') continue;
    std::istringstream s(line);
    std::string w1, eq;
    long v1 = 0, v2 = 0;
    const std::string where = path + ":" + std::to_string(no) + ": ";
    if (line.rfind("chan_slope_q34", 0) == 0) {
      if (!(s >> w1 >> eq >> v1) || eq != "=" || v1 < -128 || v1 > 127)
        throw InputError(where + "'chan_slope_q34 = <-128..127>' expected");
      t.slope_q34 = static_cast<int>(v1);
      have_slope = true;
    } else if (line.rfind("chan_n0_q58", 0) == 0) {
      if (!(s >> w1 >> eq >> v1) || eq != "=" || v1 < 0 || v1 > 8191)
        throw InputError(where + "'chan_n0_q58 = <0..8191>' expected");
      t.n0_q58 = static_cast<int>(v1);
      have_n0 = true;
    } else if (line.rfind("band", 0) == 0) {
      if (!(s >> w1 >> v1 >> eq >> v2) || eq != "=" || v1 < 0 || v1 > 15 || v2 < 0 || v2 > 31)
        throw InputError(where + "'band <0..15> = <0..31>' expected");
      t.table[v1] = static_cast<int>(v2);
      seen[v1] = true;
    } else {
      throw InputError(where + "unexpected line");
    }
  }
  for (int b = 0; b < 16; ++b)
    if (!seen[b]) throw InputError(path + ": band " + std::to_string(b) + " missing");
  if (!have_slope || !have_n0) throw InputError(path + ": chan_slope_q34 or chan_n0_q58 missing");
  return t;
}

int band_by_rule(const Vco& vco, const Cp& cp, double f_hz) {
  const double v_mid = cp.tap_v(2), v_race = cp.tap_v(4), v_lo = cp.tap_v(1), v_hi = cp.tap_v(3);
  int b = 0;
  for (int bit = 8; bit; bit >>= 1)
    if (vco.f_band_hz(b | bit, v_mid) < f_hz) b |= bit;
  if (b < 15 && vco.f_band_hz(b, v_race) < f_hz) ++b;
  auto passes = [&](int c) { return vco.f_band_hz(c, v_lo) < f_hz && f_hz < vco.f_band_hz(c, v_hi); };
  if (passes(b)) return b;
  const int c = vco.f_band_hz(b, v_mid) < f_hz ? b + 1 : b - 1;
  if (c >= 0 && c <= 15 && passes(c)) return c;
  return -1;
}

double lock_vtune(const Vco& vco, int band, double f_hz, double vdd_v) {
  double lo = 0, hi = vdd_v;
  if (vco.f_band_hz(band, lo) > f_hz || vco.f_band_hz(band, hi) < f_hz) return std::numeric_limits<double>::quiet_NaN();
  for (int i = 0; i < 80; ++i) {
    const double mid = 0.5 * (lo + hi);
    (vco.f_band_hz(band, mid) < f_hz ? lo : hi) = mid;
  }
  return 0.5 * (lo + hi);
}

std::vector<double> channel_grid_hz(int step_mhz) {
  std::vector<double> g;
  for (int mhz = 2390; mhz <= 2490; mhz += step_mhz) g.push_back(mhz * 1e6);
  return g;
}
