// ctrl_mango.cpp - MangoCtrl: the Verilated mango_ctrl (rtl/mango_ctrl.sv) behind the Ctrl interface.
// Built when rtl/mango_ctrl.sv is in the tree (model/Makefile), once a carry latency (CARRY_LATENCY).
#include <stdexcept>

#include "ctrl.hpp"
// the latencies built (model/Makefile LATENCIES puts each one's folder on the include path)
#if __has_include("Vmango_ctrl_l1.h")
#include "Vmango_ctrl_l1.h"
#include "Vmango_ctrl_l1___024root.h"
#define MANGO_CTRL_L1 1
#endif
#if __has_include("Vmango_ctrl_l2.h")
#include "Vmango_ctrl_l2.h"
#include "Vmango_ctrl_l2___024root.h"
#define MANGO_CTRL_L2 1
#endif

namespace {

// A context of one thread: Verilator's default is the machine's parallelism, which starts an idle pool of that many
// threads with every model; the model's logic is one eval at a time.
VerilatedContext* one_thread_context() {
  auto* c = new VerilatedContext;
  c->threads(1);
  return c;
}

template <class V>
class MangoCtrl : public Ctrl {
 public:
  MangoCtrl() : ctx_(one_thread_context()), v_(new V(ctx_.get())) {
    v_->clk_ref = 0;
    v_->clk_fb = 0;
    v_->ck_vco = 0;
    v_->pfd_wide_i = 0;
    v_->psel_i = v_->penable_i = v_->pwrite_i = 0;
    v_->paddr_i = 0;
    v_->pwdata_i = 0;
    // Verilator is two-state and starts every flop at 0: a reset low from the start is no falling edge and
    // resets no flop, and the reset synchroniser's output starts low, so a plain pulse on rst_ni does not
    // fall inside either (docs/notes/50, 95). Power-on: rst_ni high for four clk_ref cycles (the
    // synchroniser's output rises), then low: the reset falls everywhere and every flop takes its reset value.
    v_->rst_ni = 1;
    v_->eval();
    for (int i = 0; i < 4; ++i) {
      v_->clk_ref = 1;
      v_->eval();
      v_->clk_ref = 0;
      v_->eval();
    }
    v_->rst_ni = 0;
    v_->eval();
  }
  // Verilator keeps one "current" context a thread (Verilated::threadContextp), set by the last context made and
  // never cleared when one is deleted; a model's public scopes (mango_ctrl.vlt) erase themselves from that
  // context, not their own. With two models alive, deleting the newer one's context left it dangling, and the
  // older one's scopes then locked a freed mutex (docs/notes/94). So: its own context while it goes, and the
  // default one after.
  ~MangoCtrl() override {
    Verilated::threadContextp(ctx_.get());
    v_->final();
    v_.reset();
    ctx_.reset();
    Verilated::threadContextp(Verilated::defaultContextp());
  }
  std::string name() const override { return "mango_ctrl"; }
  void rst_n(bool level) override { v_->rst_ni = level; v_->eval(); }
  void clk_ref(bool level) override { v_->clk_ref = level; v_->eval(); }
  void clk_fb(bool level) override { v_->clk_fb = level; v_->eval(); }
  void ck_vco(bool level) override { v_->ck_vco = level; v_->eval(); }
  void pfd_wide(bool level) override { v_->pfd_wide_i = level; v_->eval(); }
  bool has_apb() const override { return true; }
  void apb_in(bool psel, bool penable, bool pwrite, uint8_t paddr, uint32_t pwdata) override {
    v_->psel_i = psel;
    v_->penable_i = penable;
    v_->pwrite_i = pwrite;
    v_->paddr_i = paddr;
    v_->pwdata_i = pwdata;
    v_->eval();
  }
  uint32_t prdata() const override { return v_->prdata_o; }
  bool pready() const override { return v_->pready_o; }
  bool pslverr() const override { return v_->pslverr_o; }
  CtrlPins pins() const override {
    CtrlPins p;
    p.en = v_->en_o;
    p.rstb = v_->rstb_o;
    p.dtc_en = v_->dtc_en_o;
    p.band = v_->band_o;
    p.icp = v_->icp_o;
    p.hold = v_->hold_o;
    p.mmd_rst = v_->mmd_rst_o;
    p.p = v_->p_o;
    p.e = v_->e_o;
    p.locked = v_->locked_o;
    p.lol = v_->lol_o;
    p.band_err = v_->band_err_o;
    p.cfg_err = v_->cfg_err_o;
    return p;
  }
  // flops made readable by model/mango_ctrl.vlt (public_flat_rd)
  CtrlProbe probe() const override {
    const auto* r = v_->rootp;
    CtrlProbe q;
    q.state = r->mango_ctrl__DOT__u_seq__DOT__state_q;
    q.dsm_nint = r->mango_ctrl__DOT__u_dsm__DOT__nint_q;
    q.dsm_frac = r->mango_ctrl__DOT__u_dsm__DOT__frac_q;
    q.dsm_mode = r->mango_ctrl__DOT__u_dsm__DOT__mode;
    return q;
  }

 private:
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<V> v_;
};

}  // namespace

bool mango_ctrl_built() { return true; }

std::unique_ptr<Ctrl> make_mango_ctrl(int carry_latency) {
#ifdef MANGO_CTRL_L1
  if (carry_latency == 1) return std::make_unique<MangoCtrl<Vmango_ctrl_l1>>();
#endif
#ifdef MANGO_CTRL_L2
  if (carry_latency == 2) return std::make_unique<MangoCtrl<Vmango_ctrl_l2>>();
#endif
  throw std::runtime_error("carry_latency_cycles " + std::to_string(carry_latency) +
                           ": not built (model/Makefile, LATENCIES)");
}
