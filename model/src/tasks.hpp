// tasks.hpp - the command line's tasks (the coordination sheet, "The C++ model"), each printing name = value.
#pragma once
#include <string>
#include <vector>

struct Options {
  std::string char_dir;
  std::string task;
  double channel_mhz = -1;
  int band = -1, icp = -1;
  int dtc = -1;                 // -1 not given, 0 off, 1 on
  std::string icp_table;        // path; default model/icp_table.txt
  std::string trace;            // run: CSV of the transient; step: CSV of the response (ns, ps)
  double step_ps = 50;          // step: the reference phase step of the settle run's case (benches/settle.py)
};

int task_lock_time(const Options& o);
int task_loopgain(const Options& o);
int task_spur(const Options& o);
int task_step(const Options& o);
int task_run(const Options& o);
int task_icp_table(const Options& o);
int task_icp_code(const Options& o);
