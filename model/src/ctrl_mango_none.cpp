// ctrl_mango_none.cpp - built while rtl/mango_ctrl.sv is not in the tree (model/Makefile picks this file or
// ctrl_mango.cpp): tasks that need the sequencer and search say so and stop.
#include <stdexcept>

#include "ctrl.hpp"

bool mango_ctrl_built() { return false; }

std::unique_ptr<Ctrl> make_mango_ctrl(int) {
  throw std::runtime_error("rtl/mango_ctrl.sv is not merged into this tree: the model was built with the "
                           "stand-in logic (mango_dsm alone), which has no sequencer, search or APB");
}
