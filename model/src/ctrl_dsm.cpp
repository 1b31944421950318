// ctrl_dsm.cpp - DsmCtrl: the stand-in logic, the Verilated mango_dsm with fixed register values (ctrl.hpp).
#include <stdexcept>

#include "ctrl.hpp"
// the latencies built (model/Makefile LATENCIES puts each one's folder on the include path)
#if __has_include("Vmango_dsm_l1.h")
#include "Vmango_dsm_l1.h"
#define MANGO_DSM_L1 1
#endif
#if __has_include("Vmango_dsm_l2.h")
#include "Vmango_dsm_l2.h"
#define MANGO_DSM_L2 1
#endif

namespace {

// A context of one thread: Verilator's default is the machine's parallelism, which starts an idle pool of that many
// threads with every model; the model's logic is one eval at a time.
VerilatedContext* one_thread_context() {
  auto* c = new VerilatedContext;
  c->threads(1);
  return c;
}

enum : uint8_t { kDsmNormal = 0, kDsmDtcOff = 1 };   // mango_dsm_pkg::dsm_mode_e

template <class V>
class DsmCtrl : public Ctrl {
 public:
  explicit DsmCtrl(DsmSetup* s) : s_(s), ctx_(one_thread_context()), v_(new V(ctx_.get())) {
    // Verilator is two-state and starts at 0: a reset low from the start is no falling edge and resets no
    // flop (docs/notes/50, 95). Power-on reset is a pulse: high, then low.
    v_->rst_ni = 1;
    v_->clk_fb = 0;
    v_->restart = 0;
    inputs();
    v_->eval();
    v_->rst_ni = 0;
    v_->eval();
  }
  ~DsmCtrl() override {   // as MangoCtrl's (ctrl_mango.cpp; docs/notes/94)
    Verilated::threadContextp(ctx_.get());
    v_->final();
    v_.reset();
    ctx_.reset();
    Verilated::threadContextp(Verilated::defaultContextp());
  }
  std::string name() const override { return "mango_dsm (stand-in: fixed registers)"; }
  void rst_n(bool level) override { v_->rst_ni = level; inputs(); v_->eval(); }
  void clk_ref(bool) override {}
  void clk_fb(bool level) override { v_->clk_fb = level; inputs(); v_->eval(); }
  void ck_vco(bool) override {}
  bool has_apb() const override { return false; }
  void apb_in(bool, bool, bool, uint8_t, uint32_t) override {
    throw std::runtime_error("the stand-in logic (mango_dsm alone) has no APB registers");
  }
  uint32_t prdata() const override { return 0; }
  bool pready() const override { return false; }
  bool pslverr() const override { return false; }
  CtrlPins pins() const override {
    CtrlPins p;
    p.en = true;
    p.rstb = s_->rstb;
    p.dtc_en = true;
    p.band = s_->band;
    p.icp = s_->icp;
    p.hold = 0;
    p.mmd_rst = false;
    p.p = v_->p;
    p.e = v_->e;
    p.cfg_err = v_->cfg_err;
    return p;
  }

 private:
  void inputs() {
    v_->fcw = s_->fcw;
    v_->mode = s_->dtc_on ? kDsmNormal : kDsmDtcOff;
    v_->dither_en = s_->dither;
  }
  DsmSetup* s_;
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<V> v_;
};

}  // namespace

std::unique_ptr<Ctrl> make_dsm_ctrl(int carry_latency, DsmSetup* setup) {
#ifdef MANGO_DSM_L1
  if (carry_latency == 1) return std::make_unique<DsmCtrl<Vmango_dsm_l1>>(setup);
#endif
#ifdef MANGO_DSM_L2
  if (carry_latency == 2) return std::make_unique<DsmCtrl<Vmango_dsm_l2>>(setup);
#endif
  throw std::runtime_error("carry_latency_cycles " + std::to_string(carry_latency) +
                           ": not built (model/Makefile, LATENCIES)");
}
