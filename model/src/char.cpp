// char.cpp - reading a characterisation folder; every complaint names the file and the line.
#include "char.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace {

const char* kHeader = "# mango-synth characterisation, corner ";

struct Lines {
  std::string path;
  std::vector<std::string> text;   // text[i] is line i + 1
};

[[noreturn]] void fail(const std::string& path, int line, const std::string& what) {
  std::ostringstream o;
  o << path;
  if (line > 0) o << ":" << line;
  o << ": " << what;
  throw InputError(o.str());
}

Lines read_lines(const std::string& dir, const std::string& name) {
  Lines l{dir + "/" + name, {}};
  std::ifstream f(l.path);
  if (!f) fail(l.path, 0, "cannot open (missing file)");
  std::string s;
  while (std::getline(f, s)) {
    if (!s.empty() && s.back() == '\r') s.pop_back();
    l.text.push_back(s);
  }
  if (l.text.empty()) fail(l.path, 1, "empty file");
  if (l.text[0].rfind(kHeader, 0) != 0) fail(l.path, 1, std::string("first line must start with '") + kHeader + "'");
  return l;
}

std::string corner_of(const Lines& l) {
  std::string rest = l.text[0].substr(std::string(kHeader).size());
  const size_t comma = rest.find(',');
  if (comma == std::string::npos || comma == 0) fail(l.path, 1, "header: 'corner C, <run>' expected");
  return rest.substr(0, comma);
}

double number(const Lines& l, int line, const std::string& field, const std::string& what) {
  size_t used = 0;
  double v = 0;
  try {
    v = std::stod(field, &used);
  } catch (const std::exception&) {
    fail(l.path, line, what + ": '" + field + "' is not a number");
  }
  while (used < field.size() && std::isspace(static_cast<unsigned char>(field[used]))) ++used;
  if (used != field.size() || !std::isfinite(v)) fail(l.path, line, what + ": '" + field + "' is not a number");
  return v;
}

int integer(const Lines& l, int line, const std::string& field, const std::string& what, int lo, int hi) {
  const double v = number(l, line, field, what);
  if (v != std::floor(v) || v < lo || v > hi)
    fail(l.path, line, what + " " + field + " outside " + std::to_string(lo) + ".." + std::to_string(hi));
  return static_cast<int>(v);
}

// Rows of a CSV after its column header; each row has exactly the header's columns.
std::vector<std::pair<int, std::vector<std::string>>> csv(const Lines& l, const std::string& columns) {
  if (l.text.size() < 2 || l.text[1] != columns) fail(l.path, 2, "column header '" + columns + "' expected");
  const size_t ncol = std::count(columns.begin(), columns.end(), ',') + 1;
  std::vector<std::pair<int, std::vector<std::string>>> rows;
  for (size_t i = 2; i < l.text.size(); ++i) {
    const std::string& s = l.text[i];
    if (s.empty() || s[0] == '#') continue;
    std::vector<std::string> f;
    std::stringstream ss(s);
    std::string cell;
    while (std::getline(ss, cell, ',')) f.push_back(cell);
    if (!s.empty() && s.back() == ',') f.push_back("");
    if (f.size() != ncol)
      fail(l.path, static_cast<int>(i + 1), std::to_string(f.size()) + " fields, " + std::to_string(ncol) + " expected");
    rows.emplace_back(static_cast<int>(i + 1), f);
  }
  if (rows.empty()) fail(l.path, 3, "no data rows");
  return rows;
}

// Points of one curve: sorted by x, no repeated x, covering 0.15-0.85 VDD with at least 7 points.
void check_curve(const Lines& l, const std::string& what, std::vector<std::pair<double, int>>& xs, double vdd) {
  std::sort(xs.begin(), xs.end());
  for (size_t i = 1; i < xs.size(); ++i)
    if (xs[i].first == xs[i - 1].first) fail(l.path, xs[i].second, what + ": vtune/vctrl repeated");
  if (xs.size() < 7) fail(l.path, xs.back().second, what + ": " + std::to_string(xs.size()) + " points, at least 7 expected");
  if (xs.front().first > 0.15 * vdd + 1e-6 || xs.back().first < 0.85 * vdd - 1e-6)
    fail(l.path, xs.front().second, what + ": points do not cover 0.15-0.85 VDD");
}

}  // namespace

double Char::need(const std::string& name) const {
  auto it = scalar.find(name);
  if (it == scalar.end()) fail(dir + "/scalars.txt", 0, "scalar '" + name + "' missing");
  return it->second;
}

double Char::get(const std::string& name, double fallback) const {
  auto it = scalar.find(name);
  return it == scalar.end() ? fallback : it->second;
}

void Char::require_all_bands_and_codes() const {
  for (int b = 0; b < 16; ++b)
    if (!has_band(b)) fail(dir + "/vco.csv", 0, "band " + std::to_string(b) + " missing (this task needs all 16)");
  for (int c = 0; c < 32; ++c)
    if (!has_code(c)) fail(dir + "/cp.csv", 0, "pump code " + std::to_string(c) + " missing (this task needs 0-31)");
}

Char read_char(const std::string& dir) {
  Char c;
  c.dir = dir;

  // scalars.txt: name = value
  {
    Lines l = read_lines(dir, "scalars.txt");
    c.corner = corner_of(l);
    c.run = l.text[0].substr(l.text[0].find(',') + 1);
    for (size_t i = 1; i < l.text.size(); ++i) {
      const std::string& s = l.text[i];
      if (s.find_first_not_of(" \t") == std::string::npos || s[0] == '#') continue;
      const size_t eq = s.find('=');
      if (eq == std::string::npos) fail(l.path, static_cast<int>(i + 1), "'name = value' expected");
      auto trim = [](std::string x) {
        x.erase(0, x.find_first_not_of(" \t"));
        x.erase(x.find_last_not_of(" \t") + 1);
        return x;
      };
      const std::string name = trim(s.substr(0, eq)), value = trim(s.substr(eq + 1));
      if (name.empty()) fail(l.path, static_cast<int>(i + 1), "empty name");
      if (name == "corner") {
        if (value != c.corner) fail(l.path, static_cast<int>(i + 1), "corner '" + value + "' differs from the header's");
        continue;
      }
      c.scalar[name] = number(l, static_cast<int>(i + 1), value, name);
      c.scalar_line[name] = static_cast<int>(i + 1);
    }
    for (const char* name : {"vdd_v", "f_ref_hz", "pfd_reset_up_s", "pfd_reset_dn_s", "carry_latency_cycles",
                             "lf_r1_ohm", "lf_c1_f", "lf_c2_f", "lf_r3_ohm", "lf_c3_f", "vco_cvar_f", "div_delay_s",
                             "ckvco_delay_s", "dtc_t_s", "icp_code"})
      c.need(name);
    auto positive = [&](const char* name) {
      if (!(c.scalar[name] > 0)) fail(l.path, c.scalar_line[name], std::string(name) + " must be positive");
    };
    for (const char* name : {"vdd_v", "f_ref_hz", "pfd_reset_up_s", "pfd_reset_dn_s", "lf_r1_ohm", "lf_c1_f",
                             "lf_c2_f", "lf_r3_ohm", "vco_cvar_f", "dtc_t_s"})
      positive(name);
    const double lat = c.scalar["carry_latency_cycles"];
    if (lat != std::floor(lat) || lat < 1 || lat > 4)
      fail(l.path, c.scalar_line["carry_latency_cycles"], "carry_latency_cycles must be an integer 1..4");
  }
  const double vdd = c.vdd_v();
  auto same_corner = [&](const Lines& l) {
    if (corner_of(l) != c.corner) fail(l.path, 1, "corner '" + corner_of(l) + "' differs from scalars.txt's '" + c.corner + "'");
  };

  // vco.csv
  {
    Lines l = read_lines(dir, "vco.csv");
    same_corner(l);
    std::array<std::vector<std::pair<double, int>>, 16> pts;
    std::array<std::vector<double>, 16> fs;
    std::map<std::pair<int, double>, double> f_at;
    for (auto& [line, f] : csv(l, "band,vtune_v,f_hz")) {
      const int b = integer(l, line, f[0], "band", 0, 15);
      const double v = number(l, line, f[1], "vtune_v"), fhz = number(l, line, f[2], "f_hz");
      if (!(fhz > 1e9 && fhz < 5e9)) fail(l.path, line, "f_hz " + f[2] + " outside 1-5 GHz");
      pts[b].push_back({v, line});
      f_at[{b, v}] = fhz;
    }
    for (int b = 0; b < 16; ++b) {
      if (pts[b].empty()) continue;
      check_curve(l, "band " + std::to_string(b), pts[b], vdd);
      for (auto& [v, line] : pts[b]) {
        c.vco_v[b].push_back(v);
        c.vco_f_hz[b].push_back(f_at[{b, v}]);
      }
      for (size_t i = 1; i < c.vco_v[b].size(); ++i)
        if (!(c.vco_f_hz[b][i] > c.vco_f_hz[b][i - 1]))
          fail(l.path, pts[b][i].second, "band " + std::to_string(b) + ": frequency does not rise with vtune");
    }
  }

  // cp.csv
  {
    Lines l = read_lines(dir, "cp.csv");
    same_corner(l);
    std::array<std::vector<std::pair<double, int>>, 32> pts;
    std::map<std::pair<int, double>, std::pair<double, double>> i_at;
    for (auto& [line, f] : csv(l, "code,vctrl_v,i_up_a,i_dn_a")) {
      const int code = integer(l, line, f[0], "code", 0, 31);
      const double v = number(l, line, f[1], "vctrl_v");
      const double up = number(l, line, f[2], "i_up_a"), dn = number(l, line, f[3], "i_dn_a");
      if (!(up > 0 && up < 10e-3 && dn > 0 && dn < 10e-3)) fail(l.path, line, "pump current outside 0-10 mA");
      pts[code].push_back({v, line});
      i_at[{code, v}] = {up, dn};
    }
    for (int code = 0; code < 32; ++code) {
      if (pts[code].empty()) continue;
      check_curve(l, "code " + std::to_string(code), pts[code], vdd);
      for (auto& [v, line] : pts[code]) {
        c.cp_v[code].push_back(v);
        c.cp_up_a[code].push_back(i_at[{code, v}].first);
        c.cp_dn_a[code].push_back(i_at[{code, v}].second);
      }
    }
  }

  // cp_hold.csv
  {
    Lines l = read_lines(dir, "cp_hold.csv");
    same_corner(l);
    std::set<int> seen;
    for (auto& [line, f] : csv(l, "hold,v_tap_v,r_out_ohm")) {
      const int h = integer(l, line, f[0], "hold", 1, 4);
      if (!seen.insert(h).second) fail(l.path, line, "hold " + f[0] + " repeated");
      c.hold_v[h] = number(l, line, f[1], "v_tap_v");
      c.hold_r_ohm[h] = number(l, line, f[2], "r_out_ohm");
      if (!(c.hold_v[h] > 0 && c.hold_v[h] < vdd)) fail(l.path, line, "v_tap_v outside 0-VDD");
      if (!(c.hold_r_ohm[h] > 0)) fail(l.path, line, "r_out_ohm must be positive");
    }
    if (seen.size() != 4) fail(l.path, 0, "hold codes 1-4 expected, " + std::to_string(seen.size()) + " found");
  }

  // dtc.csv
  {
    Lines l = read_lines(dir, "dtc.csv");
    same_corner(l);
    std::set<int> seen;
    for (auto& [line, f] : csv(l, "code,delay_s")) {
      const int e = integer(l, line, f[0], "code", 0, 255);
      if (!seen.insert(e).second) fail(l.path, line, "code " + f[0] + " repeated");
      c.dtc_delay_s[e] = number(l, line, f[1], "delay_s");
      if (!(c.dtc_delay_s[e] > 0 && c.dtc_delay_s[e] < 20e-9)) fail(l.path, line, "delay_s outside 0-20 ns");
    }
    if (seen.size() != 256) fail(l.path, 0, "codes 0-255 expected, " + std::to_string(seen.size()) + " found");
  }
  return c;
}
