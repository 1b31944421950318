// main.cpp - mango_model --char DIR <task> [options]: prints name = value lines, and nothing it did not compute.
//   lock_time                              lock_time_us: worst channel of 2390-2490 MHz (1 MHz grid) from reset
//   loopgain                               bw_min_mhz bw_max_mhz pm_min_deg: every band at its lock points (1 MHz grid)
//   spur --channel 2400.39 [--dtc off]     frac_spur_dbc frac_spur_khz: the largest line of a 2^17-cycle record,
//                                          the band folded (DTC off: against the total power)
//   step --channel 2441.7 [--band B] [--icp C] [--step-ps S] [--trace FILE]
//                                          step_peak_ps step_peak_ns step_settle_ns diff_drop_ps; FILE: the
//                                          response at the reference instants (ns, ps), which the loop bench fits
//   run --channel F [--dtc on|off] [--trace FILE]  one channel (both DTC settings unless --dtc)
//   icp_code --channel F --band B          icp_code: the logic's pump code in lock (table + channel term)
//   icp_table                              the pump table (DR-6) from this folder, on stdout (make icp-table)
// Options: --icp-table PATH (default model/icp_table.txt). Errors go to stderr with a non-zero exit.
#include <cstdio>
#include <cstring>
#include <exception>
#include <string>

#include "char.hpp"
#include "tasks.hpp"

namespace {

int usage() {
  std::fprintf(stderr,
               "usage: mango_model --char DIR <lock_time|loopgain|spur|step|run|icp_table|icp_code> [--channel MHZ] "
               "[--dtc on|off] [--band B] [--icp C] [--icp-table PATH] [--trace FILE] [--step-ps S]\n");
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  Options o;
  try {
    for (int i = 1; i < argc; ++i) {
      const std::string a = argv[i];
      auto next = [&]() -> std::string {
        if (i + 1 >= argc) throw std::invalid_argument(a + " needs a value");
        return argv[++i];
      };
      if (a == "--char") o.char_dir = next();
      else if (a == "--channel") o.channel_mhz = std::stod(next());
      else if (a == "--band") o.band = std::stoi(next());
      else if (a == "--icp") o.icp = std::stoi(next());
      else if (a == "--icp-table") o.icp_table = next();
      else if (a == "--trace") o.trace = next();
      else if (a == "--step-ps") o.step_ps = std::stod(next());
      else if (a == "--dtc") {
        const std::string v = next();
        if (v != "on" && v != "off") throw std::invalid_argument("--dtc on|off");
        o.dtc = v == "on";
      } else if (!a.empty() && a[0] != '-' && o.task.empty()) o.task = a;
      else throw std::invalid_argument("unknown argument " + a);
    }
  } catch (const std::exception& e) {
    std::fprintf(stderr, "mango_model: %s\n", e.what());
    return usage();
  }
  if (o.task.empty() || (o.char_dir.empty() && o.task != "icp_code")) return usage();
  try {
    if (o.task == "lock_time") return task_lock_time(o);
    if (o.task == "loopgain") return task_loopgain(o);
    if (o.task == "spur") return task_spur(o);
    if (o.task == "step") return task_step(o);
    if (o.task == "run") return task_run(o);
    if (o.task == "icp_table") return task_icp_table(o);
    if (o.task == "icp_code") return task_icp_code(o);
    std::fprintf(stderr, "mango_model: unknown task %s\n", o.task.c_str());
    return usage();
  } catch (const InputError& e) {
    std::fprintf(stderr, "mango_model: input: %s\n", e.what());
    return 3;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "mango_model: %s failed: %s\n", o.task.c_str(), e.what());
    return 1;
  }
}
