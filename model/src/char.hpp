// char.hpp - a characterisation folder (format: the coordination sheet, "Characterisation files"):
// scalars.txt, vco.csv, cp.csv, cp_hold.csv, dtc.csv, each opened by
// "# mango-synth characterisation, corner C, <run>". A missing or garbled file throws InputError naming
// the file and the line.
#pragma once
#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct InputError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Char {
  std::string dir;
  std::string corner;
  std::string run;                                     // the run named in scalars.txt's first line
  std::map<std::string, double> scalar;                // scalars.txt, numeric values (SI, unit in the name)
  std::map<std::string, int> scalar_line;              // where each was read

  // vco.csv: per band, vtune points (increasing) and their frequencies
  std::array<std::vector<double>, 16> vco_v, vco_f_hz;
  // cp.csv: per code, vctrl points (increasing), up and down currents
  std::array<std::vector<double>, 32> cp_v, cp_up_a, cp_dn_a;
  // cp_hold.csv: hold code 1..4 -> tap voltage and source resistance (index 0 unused)
  std::array<double, 5> hold_v{}, hold_r_ohm{};
  // dtc.csv: delay of each code at the VCO period dtc_t_s
  std::array<double, 256> dtc_delay_s{};

  double need(const std::string& name) const;          // a scalar that must be there
  double get(const std::string& name, double fallback) const;
  double vdd_v() const { return need("vdd_v"); }
  bool has_band(int b) const { return !vco_v[b].empty(); }
  bool has_code(int c) const { return !cp_v[c].empty(); }
  // A seeded run's folder may hold only the band and pump code that frac_spur needs; tasks that need
  // every band and code call this, which throws naming the file.
  void require_all_bands_and_codes() const;
};

// Reads DIR: every file must be there and well formed; the bands and codes present must each cover the
// window 0.15-0.85 VDD with at least 7 points.
Char read_char(const std::string& dir);
