// ctrl.hpp - the logic as the loop sees it: mango_ctrl's ports (rtl/mango_ctrl.sv, port list in the coordination
// sheet). Two implementations behind this one interface:
//   MangoCtrl - the Verilated mango_ctrl (regs, sequencer, search, lock detect, dsm);
//   DsmCtrl   - the stand-in used until mango_ctrl is merged: the Verilated mango_dsm alone, with fixed register
//               values (band, pump code, FCW, mode) and no sequencer: no search, no lock detect, no APB.
// Every input change is evaluated at once (the Verilated model's eval); outputs change at the clock edge
// that makes them (no clock-to-output delay: the loop's events are nanoseconds apart).
#pragma once
#include <cstdint>
#include <memory>
#include <string>

struct CtrlPins {              // mango_ctrl's outputs, names as its ports without _o
  bool en = false, rstb = false, dtc_en = false;
  int band = 0, icp = 0, hold = 0;
  bool mmd_rst = true;
  int p = 8, e = 255;
  bool locked = false, lol = false, band_err = false, cfg_err = false;
};

// Internal flops of mango_ctrl that a bench may read (model/mango_ctrl.vlt makes them readable); -1 where the
// logic has none (the stand-in).
struct CtrlProbe {
  int state = -1;              // mango_seq state_q (mango_ctrl_pkg::seq_state_e; STATUS[11:8])
  int dsm_nint = -1;           // mango_dsm nint_q, frac_q: the FCW that the dsm holds (clk_fb domain)
  long dsm_frac = -1;
  int dsm_mode = -1;           // mango_dsm mode (mango_dsm_pkg::dsm_mode_e: 0 normal, 1 DTC off, 2 search, 3 integer)
};

class Ctrl {
 public:
  virtual ~Ctrl() = default;
  virtual std::string name() const = 0;
  virtual void rst_n(bool level) = 0;
  virtual void clk_ref(bool level) = 0;
  virtual void clk_fb(bool level) = 0;
  virtual void ck_vco(bool level) = 0;
  // blocks/lockdisc.sp's verdict (mango_ctrl's pfd_wide_i): the last PFD cycle's up XOR dn was wider than the
  // discriminator's threshold; the stand-in has no lock detector and ignores it
  virtual void pfd_wide(bool) {}
  virtual bool has_apb() const = 0;
  // APB3 inputs (sampled by the next clk_ref rising edge); outputs after the inputs are evaluated
  virtual void apb_in(bool psel, bool penable, bool pwrite, uint8_t paddr, uint32_t pwdata) = 0;
  virtual uint32_t prdata() const = 0;
  virtual bool pready() const = 0;
  virtual bool pslverr() const = 0;
  virtual CtrlPins pins() const = 0;
  virtual CtrlProbe probe() const { return CtrlProbe{}; }
};

// The stand-in's fixed register values.
struct DsmSetup {
  int band = 8, icp = 5;
  uint32_t fcw = 24u << 16;      // Nint[20:16] . frac[15:0]
  bool dtc_on = true;            // dsm mode normal (E live) or dtc_off (E frozen)
  bool dither = true;
  bool rstb = false;             // the PFD enable: the stand-in's start sets it (no sequencer)
};

// carry_latency selects the Verilated build (CARRY_LATENCY parameter); 1 and 2 are built.
std::unique_ptr<Ctrl> make_dsm_ctrl(int carry_latency, DsmSetup* setup);
bool mango_ctrl_built();
std::unique_ptr<Ctrl> make_mango_ctrl(int carry_latency);   // throws when not built
