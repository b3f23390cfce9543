// Event-driven loop model around the Verilated sl_ctrl
#include "model.hpp"

#include "measure.hpp"
#include "supply_step.hpp"

#include "Vsl_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <memory>
#include <queue>
#include <random>

namespace sealock {

namespace {

constexpr double kPs = 1e-12;
constexpr double kRef = 4e-9;  // REF period
constexpr double kRefHz = 1.0 / kRef;

constexpr int kAddrCtrl = 0, kAddrNsel = 1, kAddrBand = 2, kAddrTrim = 3, kAddrStatus = 4;
constexpr int kCtrlStart = 0x01, kCtrlPause = 0x02, kCtrlTrack = 0x10, kCtrlResume = 0x20, kCtrlAutoRelock = 0x40;

// What sl_ctrl drives into the analog core
struct Outputs {
  bool bias_en = false, ring_rst = false, pause = false, retain = true, inj_en = false, div_sync = false;
  bool filt = false;
  bool locked = false, lol = false, fail = false;
  int band = 0, trim = 0, nsel = 16, state = 0, status = 0;
};

// Ring phase in cycles. The free-running frequency relaxes from f_a at t_a toward the codes' f_t with the
// starve-line filter's tau (tau 0: at once, the bypass closed):
//   f(t) = [f_t + (f_a - f_t) exp(-(t - t_a) / tau)] (1 + S v(t) / VDD + g(t))
//   phase(t) = phase_a + f_t (t - t_a) + (f_a - f_t) tau (1 - exp(-(t - t_a) / tau)) + f_t (S / VDD) integral of v
//              + f_t integral of g
// with g(t) = (dV / VDD) S_step(t - t_s) a supply step's (supply_step.hpp). The ripple and step terms take f_t:
// the difference is the trim's few LSB times theirs, below 1e-5.
class Ring {
 public:
  Ring(const CornerFit& fit, const Ripple& ripple, double step_v, double step_t)
      : fit_(fit), ripple_(ripple), step_v_(step_v), step_t_(step_t) {}

  double ripple_v(double t) const {
    return ripple_.amplitude_v * std::sin(2 * M_PI * ripple_.freq_hz * t + ripple_.phase_rad);
  }

  double ripple_integral(double a, double b) const {
    if (ripple_.amplitude_v == 0) return 0;
    double w = 2 * M_PI * ripple_.freq_hz;
    return ripple_.amplitude_v / w * (std::cos(w * a + ripple_.phase_rad) - std::cos(w * b + ripple_.phase_rad));
  }

  // Free-running frequency without the ripple
  double base_frequency(double t) const {
    if (tau_ <= 0) return f_t_;
    return f_t_ + (f_a_ - f_t_) * std::exp(-(t - t_a_) / tau_);
  }

  double phase(double t) const {
    double relax = tau_ > 0 ? (f_a_ - f_t_) * tau_ * (1 - std::exp(-(t - t_a_) / tau_)) : 0;
    return phase_a_ + f_t_ * (t - t_a_) + relax + f_t_ * fit_.s_vdd / fit_.vdd * ripple_integral(t_a_, t) +
           f_t_ * supply_step_g_integral(fit_, step_v_, step_t_, t_a_, t);
  }

  double frequency(double t) const {
    return base_frequency(t) * (1 + fit_.s_vdd * ripple_v(t) / fit_.vdd + supply_step_g(fit_, step_v_, step_t_, t));
  }

  // Restart the integral at t toward a new frequency, through the pole tau (0: at once)
  void anchor(double t, double f_target, double tau) {
    double f_now = base_frequency(t);
    phase_a_ = phase(t);
    t_a_ = t;
    tau_ = tau;
    f_a_ = tau > 0 ? f_now : f_target;
    f_t_ = f_target;
  }

  // Start from a stop: the first edge after delay, at the codes' frequency
  void start(double t, double f0, double delay) {
    t_a_ = t;
    f_a_ = f_t_ = f0;
    tau_ = 0;
    phase_a_ = next_edge_ - f0 * delay;
    running_ = true;
  }

  void stop() { running_ = false; }

  // Move the phase: positive advances the ring (edges earlier), in seconds of the current period
  void shift(double t, double seconds) {
    double f_now = base_frequency(t);
    anchor(t, f_t_, tau_);
    phase_a_ += seconds * f_now;
  }

  // Time of the next integer phase, by Newton's method from the linear guess
  double next_edge_time(double now) const {
    double t = t_a_ + (next_edge_ - phase_a_) / base_frequency(t_a_);
    for (int i = 0; i < 6; ++i) t -= (phase(t) - next_edge_) / frequency(t);
    return std::max(t, now);
  }

  void advance() { ++next_edge_; }
  bool running() const { return running_; }
  double f0() const { return f_t_; }
  double tau() const { return tau_; }

 private:
  const CornerFit& fit_;
  Ripple ripple_;
  double step_v_ = 0, step_t_ = 0;
  double t_a_ = 0, phase_a_ = 0, f_a_ = 1, f_t_ = 1, tau_ = 0;
  long next_edge_ = 1;
  bool running_ = false;
};

enum class Kind { ref_fall, ref_pin_rise, ref_rise, sample, ring_edge, div_edge };

// How far before REFB a fit may put the sampler's decision
constexpr double kMaxEarlyDecisionPs = 20;

struct Event {
  double t;
  long order;
  Kind kind;
  int index;       // REF cycle, or DIV's new level
  int generation;  // ring and DIV events die when their generation moves on
  bool operator>(const Event& o) const { return t != o.t ? t > o.t : order > o.order; }
};

class Simulation {
 public:
  Simulation(const CornerFit& fit, const ModelOptions& options)
      : fit_(fit),
        o_(options),
        ring_(fit, options.ripple, options.supply_step_v, supply_step_time(options.supply_step_cycle)),
        random_(options.seed) {
    if (o_.supply_step_v != 0 && (o_.supply_step_cycle < 0 || fit_.s_step.empty()))
      throw MeasureError("model: a supply step needs its cycle and the fit's step response");
    if (o_.n < 2 || o_.n > 31) throw MeasureError("model: N out of range");
    if (o_.div_start < 0 || o_.div_start >= o_.n) throw MeasureError("model: divider start state out of range");
    // A sampler that balances at equal arrival decides at REFB, within its balance of a picosecond either way
    if (fit_.strobe_delay_ps + fit_.sampler_balance_ps < -kMaxEarlyDecisionPs || fit_.div_delay_ps < 0)
      throw MeasureError("model: the fit puts the sampler's decision well before its clock, or DIV before its clock");
    for (const auto& w : o_.writes)
      if (w.cycle < 0 || w.cycle >= o_.cycles) throw MeasureError("model: register write outside the run");
  }

  ModelRun run() {
    if (o_.logic) start_logic();
    else start_fixed();
    push(ref_pin_fall(0), Kind::ref_fall, 0, 0);

    // The last REF period ends half a ring period before the next injected edge would be
    // (the table's fastest code sets the half period; a fit that holds only some bands skips the others)
    double f_top = 0;
    for (const auto& row : fit_.f_ghz)
      if (!row.empty() && row.back() > f_top) f_top = row.back();
    if (!(f_top > 0)) throw MeasureError("model: the fit holds no frequency");
    double t_end = ref_rise(o_.cycles) + (fit_.ptc_zero_ps - fit_.ckdiv_lead_ps) * kPs - 0.5 / (f_top * 1e9);
    while (!events_.empty() && !stopped_) {
      Event e = events_.top();
      events_.pop();
      if (e.t > t_end) break;
      switch (e.kind) {
        case Kind::ref_fall: on_ref_fall(e); break;
        case Kind::ref_pin_rise: on_ref_pin_rise(e); break;
        case Kind::ref_rise: on_ref_rise(e); break;
        case Kind::sample: on_sample(e); break;
        case Kind::ring_edge: if (e.generation == ring_generation_) on_ring_edge(e.t); break;
        case Kind::div_edge: if (e.generation == div_generation_) on_div_edge(e); break;
      }
    }
    if (last_cycle_ >= 0) run_.cycles.resize(last_cycle_ + 1);
    measure_phase();
    return std::move(run_);
  }

 private:
  bool ref_missing(int k) const {
    return o_.ref_stop_cycle >= 0 && k >= o_.ref_stop_cycle && k < o_.ref_stop_cycle + o_.ref_stop_cycles;
  }
  double step(int k) const {
    double first = o_.ref_step_cycle >= 0 && k >= o_.ref_step_cycle ? o_.ref_step_ps : 0;
    double second = o_.ref_step2_cycle >= 0 && k >= o_.ref_step2_cycle ? o_.ref_step2_ps : 0;
    return (first + second) * kPs;
  }
  double ref_fall(int k) const { return k * kRef + step(k); }
  double ref_rise(int k) const { return (k + 0.5) * kRef + step(k); }
  // sl_ctrl takes REF at its pin, the insertion delay (REF's buffers to REFB) before the model's REF edges
  double insertion() const { return fit_.ref_to_refb_ps * kPs; }
  double ref_pin_fall(int k) const { return ref_fall(k) - insertion(); }
  double ref_pin_rise(int k) const { return ref_rise(k) - insertion(); }

  void push(double t, Kind kind, int index, int generation) {
    events_.push(Event{t, order_++, kind, index, generation});
  }

  CycleRecord& cycle(int k) {
    if (k >= static_cast<int>(run_.cycles.size())) run_.cycles.resize(k + 1);
    return run_.cycles[k];
  }

  // Logic: reset, then an optional prologue on a private clock that walks to injection, as the
  // transistor bench's fixture does

  void eval() { ctrl_->eval(); }

  void tick() {
    ctrl_->clk = 0;
    eval();
    ctrl_->clk = 1;
    eval();
  }

  void write_register(int address, int data) {
    ctrl_->reg_addr = address;
    ctrl_->reg_wdata = data;
    ctrl_->reg_we = 1;
    tick();
    ctrl_->reg_we = 0;
    ctrl_->reg_addr = kAddrStatus;
    eval();
  }

  void start_logic() {
    context_ = std::make_unique<VerilatedContext>();
    ctrl_ = std::make_unique<Vsl_ctrl>(context_.get());
    // Reset needs a falling rst_n: Verilator starts every signal at 0, which is no edge
    ctrl_->clk = 1;
    ctrl_->rst_n = 1;
    ctrl_->reg_addr = kAddrStatus;
    ctrl_->reg_wdata = 0;
    ctrl_->reg_we = 0;
    ctrl_->early = 0;
    ctrl_->div = 0;
    eval();
    ctrl_->rst_n = 0;
    eval();
    ctrl_->rst_n = 1;
    eval();
    if (o_.preset_start) {
      write_register(kAddrNsel, o_.n);
      write_register(kAddrBand, o_.band);
      write_register(kAddrTrim, o_.trim);
      write_register(kAddrCtrl, o_.preset_ctrl);
      for (int i = 0; i < 200 && !ctrl_->inj_en; ++i) tick();
      if (!ctrl_->inj_en) throw MeasureError("model: the prologue did not reach injection");
    }
    apply(read_outputs(), 0);
  }

  void start_fixed() {
    Outputs fixed;
    fixed.bias_en = true;
    fixed.inj_en = o_.injection;
    fixed.div_sync = true;
    fixed.retain = false;
    fixed.band = o_.band;
    fixed.trim = o_.trim;
    fixed.nsel = o_.n;
    fixed.filt = o_.filter;
    apply(fixed, 0);
  }

  Outputs read_outputs() const {
    Outputs out;
    out.bias_en = ctrl_->bias_en;
    out.ring_rst = ctrl_->ring_rst;
    out.pause = ctrl_->pause;
    out.retain = ctrl_->retain;
    out.inj_en = ctrl_->inj_en;
    out.div_sync = ctrl_->div_sync;
    out.filt = ctrl_->filt;
    out.locked = ctrl_->locked;
    out.lol = ctrl_->lol;
    out.fail = ctrl_->fail;
    int therm = ctrl_->band_therm;
    for (int i = 0; i < 15; ++i) out.band += (therm >> i) & 1;
    out.trim = ctrl_->trim;
    out.nsel = ctrl_->nsel;
    out.state = ctrl_->reg_rdata & 0xf;
    out.status = ctrl_->reg_rdata;
    return out;
  }

  // Follow new codes and controls at time t

  void apply(const Outputs& next, double t) {
    bool was_running = ring_.running();
    bool run_now = next.bias_en && !next.pause && !next.ring_rst;
    double f0 = fit_frequency(fit_, next.band, next.trim);

    if (was_running && !run_now) {
      ring_.stop();
      ++ring_generation_;
    } else if (!was_running && run_now) {
      ring_.start(t, f0, (fit_.restart_delay_ps + o_.ring_start_ps) * kPs);
      schedule_ring();
    } else if (run_now && (next.band != out_.band || next.trim != out_.trim || next.filt != out_.filt)) {
      // Through the starve-line filter while its bypass is open; closing the bypass brings the codes' frequency at once
      ring_.anchor(t, f0, next.filt ? fit_.starve_tau_ns * 1e-9 : 0.0);
      // Kick a trim step's way, a step up advancing the ring; the filter turns the kick into its ramp
      if (next.trim != out_.trim && !next.filt)
        ring_.shift(t, (next.trim > out_.trim ? 1 : -1) * fit_.trim_kick_ps * kPs);
      schedule_ring();
    }

    // The divider is held in reset by PAUSE
    bool reset_now = next.pause || next.ring_rst;
    if (reset_now && !div_reset_) {
      ++div_generation_;
      div_target_ = false;
      set_div(false);
      armed_ = false;
    } else if (!reset_now && (div_reset_ || first_apply_)) {
      count_ = o_.div_start;
    }
    div_reset_ = reset_now;
    first_apply_ = false;
    out_ = next;
  }

  void schedule_ring() {
    ++ring_generation_;
    push(ring_.next_edge_time(now_), Kind::ring_edge, 0, ring_generation_);
  }

  void set_div(bool level) {
    if (level && !div_level_) div_rise_time_ = now_;
    div_level_ = level;
    if (ctrl_) {
      ctrl_->div = level;
      eval();
    }
  }

  // REF's falling edge at the pin clocks sl_ctrl, with any register write of this cycle
  void on_ref_fall(const Event& e) {
    now_ = e.t;
    int k = e.index;
    if (ctrl_ && !ref_missing(k)) {
      int writes = 0;
      for (const auto& w : o_.writes) {
        if (w.cycle != k) continue;
        if (++writes > 1) throw MeasureError("model: two register writes in one cycle");
        ctrl_->reg_addr = w.address;
        ctrl_->reg_wdata = w.data;
        ctrl_->reg_we = 1;
      }
      ctrl_->early = early_;
      ctrl_->clk = 0;
      eval();
      ctrl_->reg_we = 0;
      ctrl_->reg_addr = kAddrStatus;
      eval();
      Outputs next = read_outputs();
      if (next.locked && run_.lock_cycle < 0) run_.lock_cycle = k;
      apply(next, e.t);
    } else if (!o_.logic && k == o_.trim_step_cycle) {
      Outputs next = out_;
      next.trim = o_.trim_step_to;
      apply(next, e.t);
    }
    if (o_.stop_after_lock >= 0 && run_.lock_cycle >= 0 && k >= run_.lock_cycle + o_.stop_after_lock) {
      stopped_ = true;
      last_cycle_ = k - 1;
      return;
    }
    push(ref_pin_rise(k), Kind::ref_pin_rise, k, 0);
    push(ref_rise(k), Kind::ref_rise, k, 0);
  }

  // REF's rising edge at the pin: sl_ctrl's clk rises (its DIV-domain flops see REF high from here)
  void on_ref_pin_rise(const Event& e) {
    now_ = e.t;
    if (ref_missing(e.index)) return;
    cycle(e.index).t_ref_pin = e.t;
    if (ctrl_) {
      ctrl_->clk = 1;
      eval();
    }
  }

  // REF's rising edge: REFB arms SYNC, the sampler's strobe follows
  void on_ref_rise(const Event& e) {
    now_ = e.t;
    int k = e.index;
    CycleRecord& c = cycle(k);
    c.t_ref = e.t;
    c.band = out_.band;
    c.trim = out_.trim;
    c.inj_en = out_.inj_en;
    c.retain = out_.retain;
    c.filt = out_.filt;
    c.locked = out_.locked;
    c.lol = out_.lol;
    c.fail = out_.fail;
    c.state = out_.state;
    c.status = out_.status;
    last_cycle_ = k;

    // A stopped REF clocks nothing; the outputs that DIV's watchdog moves are read as they stand
    if (ref_missing(k)) {
      c.ref = false;
      if (ctrl_) {
        Outputs now = read_outputs();
        c.retain = now.retain;
        c.filt = now.filt;
        c.inj_en = now.inj_en;
        c.locked = now.locked;
        c.lol = now.lol;
        c.status = now.status;
      }
      if (k + 1 < o_.cycles) push(ref_pin_fall(k + 1), Kind::ref_fall, k + 1, 0);
      return;
    }

    if (out_.div_sync && !div_reset_) {
      // Reload on the ring's falling edge after REFB: the rising edge whose DIV lands nearest REFB counts as zero
      double half = 0.5 / ring_.f0();
      if (last_edge_ + fit_.div_delay_ps * kPs > e.t - half) count_ = 0;
      else {
        armed_ = true;
        armed_at_ = e.t;
      }
    }
    if (!o_.logic && k == 0) out_.div_sync = false;

    // Decide at REFB plus the balance; a decision just before REFB is taken at REFB against DIV's last rise
    sample_time_ = e.t + (fit_.strobe_delay_ps + fit_.sampler_balance_ps) * kPs;
    push(std::max(sample_time_, e.t), Kind::sample, k, 0);
    if (k + 1 < o_.cycles) push(ref_pin_fall(k + 1), Kind::ref_fall, k + 1, 0);
  }

  // EARLY: DIV already high where the sampler balances
  void on_sample(const Event& e) {
    now_ = e.t;
    early_ = div_level_ && div_rise_time_ <= sample_time_ ? 1 : 0;
    cycle(e.index).early = early_;
  }

  void on_ring_edge(double t) {
    now_ = t;
    last_edge_ = t;
    run_.ring_edges.push_back(t);
    double period = 1.0 / ring_.frequency(t);

    // Count the edge in its REF period, which starts half a ring period before the injected edge
    double offset = (fit_.ptc_zero_ps - fit_.ckdiv_lead_ps) * kPs - period / 2;
    int period_index = static_cast<int>(std::floor((t - offset) / kRef - 0.5));
    while (period_index + 1 < o_.cycles && t >= ref_rise(period_index + 1) + offset) ++period_index;
    while (period_index >= 0 && t < ref_rise(period_index) + offset) --period_index;
    if (period_index >= 0 && period_index < o_.cycles) ++cycle(period_index).ring_edges;

    // Divider: count, reload after an armed SYNC, DIV high for the first half of the count
    if (!div_reset_) {
      int modulus = out_.nsel;
      count_ = count_ + 1 >= modulus ? 0 : count_ + 1;
      bool level = count_ < modulus / 2;
      if (armed_ && t + fit_.div_delay_ps * kPs > armed_at_ - period / 2) {
        count_ = 0;
        armed_ = false;
      }
      if (level != div_target_) {
        div_target_ = level;
        push(t + fit_.div_delay_ps * kPs, Kind::div_edge, level ? 1 : 0, div_generation_);
      }
    }

    // Injection: the REF edge whose instant is within half a period of NINJ's edge
    if (out_.inj_en) {
      double t_ninj = t + fit_.ckdiv_lead_ps * kPs;
      int k = static_cast<int>(std::floor((t_ninj - fit_.ptc_zero_ps * kPs) / kRef));
      for (int j = k - 1; j <= k + 1; ++j) {
        if (j < 0 || j >= o_.cycles || j == last_injected_ || ref_missing(j)) continue;
        double theta = ref_rise(j) + fit_.ptc_zero_ps * kPs - t_ninj;
        if (std::fabs(theta) >= period / 2) continue;
        double correction = fit_correction(fit_, theta / kPs, period / kPs) * kPs;
        ring_.shift(t, -correction);
        CycleRecord& c = cycle(j);
        c.theta_ps = theta / kPs;
        c.correction_ps = correction / kPs;
        last_injected_ = j;
        break;
      }
    }

    // Noise: the ring's own phase increments and the common white frequency noise
    if (o_.noise) {
      double var = std::pow(fit_.jitter_sigma_ps * kPs, 2) + fit_.freq_noise_psd * period / 2;
      if (var > 0) ring_.shift(t, std::sqrt(var) * gauss_(random_));
    }

    ring_.advance();
    push(ring_.next_edge_time(t), Kind::ring_edge, 0, ring_generation_);
  }

  void on_div_edge(const Event& e) {
    now_ = e.t;
    bool level = e.index != 0;
    if (level) div_rises_.push_back(e.t);
    set_div(level);
  }

  // DIV minus strobe for each cycle, from the DIV rise nearest the strobe
  void measure_phase() {
    for (auto& c : run_.cycles) {
      if (c.t_ref == 0) continue;
      double strobe = c.t_ref + fit_.strobe_delay_ps * kPs;
      auto it = std::lower_bound(div_rises_.begin(), div_rises_.end(), strobe - kRef / 2);
      if (it != div_rises_.end() && *it < strobe + kRef / 2) c.phase_ps = (*it - strobe) / kPs;
    }
  }

  const CornerFit& fit_;
  ModelOptions o_;
  Ring ring_;
  std::mt19937_64 random_;
  std::normal_distribution<double> gauss_{0.0, 1.0};
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vsl_ctrl> ctrl_;
  std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
  long order_ = 0;
  ModelRun run_;
  std::vector<double> div_rises_;
  Outputs out_;
  double now_ = 0, last_edge_ = -1, armed_at_ = 0;
  int ring_generation_ = 0, div_generation_ = 0;
  int count_ = 0, early_ = 0, last_injected_ = -1, last_cycle_ = -1;
  double sample_time_ = 0, div_rise_time_ = -1;
  bool div_level_ = false, div_target_ = false, div_reset_ = false, armed_ = false, first_apply_ = true;
  bool stopped_ = false;
};

std::string signed_name(int value) { return (value < 0 ? "m" : "p") + std::to_string(std::abs(value)); }

}  // namespace

ModelRun run_model(const CornerFit& fit, const ModelOptions& options) {
  Simulation simulation(fit, options);
  return simulation.run();
}

Codes nearest_codes(const CornerFit& fit, double f_hz) {
  Codes best;
  double best_distance = 1e9;
  for (int band = 0; band < static_cast<int>(fit.f_ghz.size()); ++band) {
    if (f_hz < fit_frequency(fit, band, 0) || f_hz > fit_frequency(fit, band, 255)) continue;
    int trim = 0;
    double error = 1e9;
    for (int code = 0; code <= 255; ++code) {
      double e = std::fabs(std::log(fit_frequency(fit, band, code) / f_hz));
      if (e < error) {
        error = e;
        trim = code;
      }
    }
    if (std::abs(trim - 128) < best_distance) {
      best_distance = std::abs(trim - 128);
      best = Codes{band, trim};
    }
  }
  if (best_distance > 1e8) throw MeasureError("model: no band reaches " + std::to_string(f_hz * 1e-9) + " GHz");
  return best;
}

bool model_locked(const ModelRun& run, int from, int to, int n, double tol_ps) {
  if (from < 0 || to > static_cast<int>(run.cycles.size()) || to - from < 2) return false;
  bool early = false, late = false, filtered = true;
  for (int k = from; k < to; ++k) {
    const auto& c = run.cycles[k];
    if (!(std::fabs(c.phase_ps) <= tol_ps) || c.ring_edges != n) return false;
    (c.early ? early : late) = true;
    filtered &= c.filt;
  }
  // With the starve-line filter in, a quiet loop one code from balance keeps EARLY one-sided for a window
  return (early && late) || filtered;
}

// Cycles of the decay fit: the injection's decay and the tracking's first answer, before later steps
constexpr int kDecayCycles = 8;

DecayFit fit_decay(const std::vector<double>& error_ps, int step_index, int end_index) {
  int end = end_index < 0 ? static_cast<int>(error_ps.size()) : end_index;
  if (step_index < 0 || end > static_cast<int>(error_ps.size()) || end - step_index < 8)
    throw MeasureError("decay fit: too few cycles after the step");
  for (int k = step_index; k < end; ++k)
    if (!std::isfinite(error_ps[k])) throw MeasureError("decay fit: a cycle after the step has no phase");

  // Least squares of S + A exp(-x / tau) over kDecayCycles from the second edge after the step: S and A in
  // closed form for each tau, tau by a log scan then golden sections. S is where the injection settles the
  // error; the tracking's later steps move it, and the peak below sees them.
  DecayFit fit;
  int from = step_index + 1, fit_end = std::min(end, from + kDecayCycles);
  fit.points = fit_end - from;
  double amplitude = 0;
  auto residual = [&](double tau) {
    double n = 0, sw = 0, sww = 0, se = 0, sew = 0;
    for (int k = from; k < fit_end; ++k) {
      double w = std::exp(-(k - from) / tau);
      n += 1;
      sw += w;
      sww += w * w;
      se += error_ps[k];
      sew += error_ps[k] * w;
    }
    double det = n * sww - sw * sw;
    amplitude = (n * sew - sw * se) / det;
    fit.settled_ps = (se - amplitude * sw) / n;
    double r = 0;
    for (int k = from; k < fit_end; ++k) {
      double e = error_ps[k] - fit.settled_ps - amplitude * std::exp(-(k - from) / tau);
      r += e * e;
    }
    return r;
  };
  const double low = std::log(0.05), high = std::log(4.0 * fit.points);
  const int steps = 200;
  int best = 0;
  double best_r = 1e300;
  for (int i = 0; i <= steps; ++i) {
    double r = residual(std::exp(low + (high - low) * i / steps));
    if (r < best_r) {
      best_r = r;
      best = i;
    }
  }
  if (best == steps) throw MeasureError("decay fit: the error does not decay within the fit's cycles");
  if (best == 0) throw MeasureError("decay fit: the error settles within one cycle, too fast to fit");
  double a = low + (high - low) * (best - 1) / steps, b = low + (high - low) * (best + 1) / steps;
  const double golden = 0.5 * (std::sqrt(5.0) - 1);
  for (int i = 0; i < 60; ++i) {
    double c = b - golden * (b - a), d = a + golden * (b - a);
    if (residual(std::exp(c)) < residual(std::exp(d))) b = d;
    else a = c;
  }
  fit.tau_cycles = std::exp(0.5 * (a + b));
  residual(fit.tau_cycles);
  if (!(amplitude * (error_ps[from] - fit.settled_ps) > 0))
    throw MeasureError("decay fit: the fitted decay runs against the error it starts from");

  // Peak from the second edge after the step, against the settled value
  int peak_index = from;
  for (int k = from; k < end; ++k)
    if (std::fabs(error_ps[k] - fit.settled_ps) > std::fabs(error_ps[peak_index] - fit.settled_ps)) peak_index = k;
  fit.peak_ps = error_ps[peak_index] - fit.settled_ps;
  return fit;
}

double model_lock_us(const CornerFit& fit, std::ostream& out, int max_cycles) {
  double worst = 0;
  int worst_n = 0;
  std::vector<std::string> failures;
  for (int n = 10; n <= 18; ++n) {
    double worst_here = 0;
    bool all = true;
    double period_ps = 1e12 / (n * kRefHz);
    for (int start = 0; start < n; ++start) {
      ModelOptions o;
      o.n = n;
      o.logic = true;
      o.writes = {{0, kAddrNsel, n}, {1, kAddrCtrl, kCtrlStart | kCtrlTrack | kCtrlAutoRelock}};
      o.div_start = start;
      o.ring_start_ps = std::fmod(start * 0.37 * period_ps, period_ps);
      o.cycles = max_cycles;
      o.stop_after_lock = 20;
      o.noise = true;
      ModelRun run = run_model(fit, o);
      std::string where = "N = " + std::to_string(n) + " from divider state " + std::to_string(start);
      if (run.lock_cycle < 0) {
        bool failed = !run.cycles.empty() && run.cycles.back().fail;
        failures.push_back((failed ? "sl_ctrl reported fail" : "no lock within " + std::to_string(max_cycles) + " cycles") +
                           " at " + where);
        all = false;
        continue;
      }
      if (!model_locked(run, run.lock_cycle + 1, run.lock_cycle + 17, n)) {
        failures.push_back("sl_ctrl locked where the phase or count is wrong at " + where);
        all = false;
        continue;
      }
      worst_here = std::max(worst_here, (run.lock_cycle - 1) * kRef * 1e6);
    }
    if (!all) continue;
    out << "lock_us_n" << n << " = " << worst_here << "\n";
    if (worst_here > worst) {
      worst = worst_here;
      worst_n = n;
    }
  }
  for (const auto& f : failures) out << "model: " << f << "\n";
  if (!failures.empty()) throw MeasureError("model: " + std::to_string(failures.size()) + " starts did not lock");
  out << "lock_us = " << worst << "\n" << "lock_worst_n = " << worst_n << "\n";
  return worst;
}

namespace {

// The fit, or when it has no noise terms phase increments a ring cycle that leave rms_ps at the sampler
// after injection: sigma^2 N / (1 - (1 - beta)^2) = rms^2. A loop without noise keeps EARLY one-sided
// wherever it settles, which no circuit does.
CornerFit with_noise(const CornerFit& fit, int n, double rms_ps) {
  CornerFit noisy = fit;
  if (noisy.jitter_sigma_ps == 0 && noisy.freq_noise_psd == 0) {
    double beta = std::clamp(fit.beta, 0.2, 1.0);
    noisy.jitter_sigma_ps = rms_ps * std::sqrt((1 - (1 - beta) * (1 - beta)) / n);
  }
  return noisy;
}

// Resume-path options from the codes for n x REF
ModelOptions resume_options(const CornerFit& fit, int n) {
  ModelOptions o;
  Codes codes = nearest_codes(fit, n * kRefHz);
  o.n = n;
  o.logic = true;
  o.preset_start = true;
  o.preset_ctrl = kCtrlStart | kCtrlTrack | kCtrlResume;
  o.band = codes.band;
  o.trim = codes.trim;
  return o;
}

}  // namespace

int model_relock_cycles(const CornerFit& fit, std::ostream& out) {
  const int pause_at = 150, pause_cycles = 250, after = 100;
  const int release = pause_at + pause_cycles;
  int worst = -1, worst_retain = -1, worst_phase = -1;
  for (int n : {10, 16, 18}) {
    int worst_here = -1;
    double period_ps = 1e12 / (n * kRefHz);
    for (int phase = 0; phase < 8; ++phase) {
      ModelOptions o = resume_options(fit, n);
      o.writes = {{pause_at, kAddrCtrl, o.preset_ctrl | kCtrlPause}, {release, kAddrCtrl, o.preset_ctrl}};
      o.ring_start_ps = phase * period_ps / 8;
      o.cycles = release + after;
      o.noise = true;
      o.seed = 1 + phase;
      ModelRun run = run_model(fit, o);
      std::string where = " at N = " + std::to_string(n);
      if (!run.cycles[pause_at - 1].locked || !model_locked(run, pause_at - 16, pause_at, n))
        throw MeasureError("model: not locked before the pause" + where);
      int relock = -1, retain = -1, phase_only = -1;
      for (int k = release; k + 16 <= o.cycles && relock < 0; ++k) {
        if (retain < 0 && !run.cycles[k].retain) retain = k - release;
        bool in_lock = model_locked(run, k, k + 16, n);
        if (phase_only < 0 && in_lock) phase_only = k - release;
        bool held = true;
        for (int j = k; j < k + 16; ++j) held &= !run.cycles[j].retain;
        if (held && in_lock) relock = k - release;
      }
      if (relock < 0)
        throw MeasureError("model: no relock within " + std::to_string(after) + " cycles of a pause" + where);
      worst_here = std::max(worst_here, relock);
      worst_retain = std::max(worst_retain, retain);
      worst_phase = std::max(worst_phase, phase_only);
    }
    out << "relock_cycles_n" << n << " = " << worst_here << "\n";
    worst = std::max(worst, worst_here);
  }
  out << "relock_cycles = " << worst << "\n"
      << "relock_retain_cycles = " << worst_retain << "\n"
      << "relock_phase_cycles = " << worst_phase << "\n";
  return worst;
}

double model_sij_pp_ps(const CornerFit& fit, std::ostream& out, double amplitude_v, double freq_hz) {
  const int n = 16, settle = 150;
  // Whole ripple periods that are also whole REF periods
  int window = static_cast<int>(std::lround(8 * kRefHz / freq_hz));
  if (window < 16) window = 16;
  double figures[2] = {0, 0}, dj = 0, phase_pp = 0;
  for (int rippled = 0; rippled < 2; ++rippled) {
    ModelOptions o = resume_options(fit, n);
    o.cycles = settle + window + 1;
    if (rippled) o.ripple = Ripple{amplitude_v, freq_hz, 0};
    ModelRun run = run_model(fit, o);
    if (!model_locked(run, settle, settle + window, n, 1e9)) throw MeasureError("model: ripple run not locked in count");
    double t0 = run.cycles[settle].t_ref, t1 = run.cycles[settle + window].t_ref;
    std::vector<double> edges;
    for (double t : run.ring_edges)
      if (t >= t0 && t < t1) edges.push_back(t);
    if (static_cast<int>(edges.size()) != window * n) throw MeasureError("model: ripple run lost an edge");
    double low = 1e9, high = -1e9;
    for (size_t j = 0; j < edges.size(); ++j) {
      double tie = edges[j] - edges[0] - j * kRef / n;
      low = std::min(low, tie);
      high = std::max(high, tie);
    }
    figures[rippled] = (high - low) / kPs;
    if (rippled) {
      std::vector<double> windows;
      for (int k = settle; k <= settle + window; ++k) windows.push_back(run.cycles[k].t_ref - kRef / (2 * n));
      dj = deterministic_jitter(edges, windows, kRef / n) / kPs;
      double a = 1e9, b = -1e9;
      for (int k = settle; k < settle + window; ++k) {
        a = std::min(a, run.cycles[k].phase_ps);
        b = std::max(b, run.cycles[k].phase_ps);
      }
      phase_pp = b - a;
    }
  }
  out << "sij_pp_ps = " << figures[1] << "\n"
      << "sij_dj_pp_ps = " << dj << "\n"
      << "sij_phase_pp_ps = " << phase_pp << "\n"
      << "sij_quiet_pp_ps = " << figures[0] << "\n";
  return figures[1];
}

StepResponse model_step_response(const CornerFit& fit, const StepSetup& setup, std::ostream& out) {
  ModelOptions o;
  o.n = setup.n;
  o.band = setup.band;
  o.trim = setup.trim;
  o.logic = setup.logic;
  o.preset_start = setup.logic;
  o.preset_ctrl = kCtrlStart | kCtrlTrack | kCtrlResume;
  o.ref_step_ps = setup.step_ps;
  o.ref_step_cycle = setup.step_cycle;
  o.ref_step2_ps = setup.second_step_ps;
  o.ref_step2_cycle = setup.second_step_cycle;
  bool two = setup.second_step_cycle >= 0;
  if (two && setup.second_step_cycle <= setup.step_cycle) throw MeasureError("model step: the second step comes first");
  if (setup.fit_second && !two) throw MeasureError("model step: no second step to fit");
  o.cycles = setup.cycles;
  o.ring_start_ps = setup.ring_start_ps;
  if (setup.aligned_start) {
    // The first REF edge rises at half a REF period
    double period_ps = 1e12 / fit_frequency(fit, setup.band, setup.trim);
    double offset = 1e12 * kRef / 2 + fit.ptc_zero_ps - fit.ckdiv_lead_ps - fit.restart_delay_ps;
    o.ring_start_ps = offset - period_ps * std::floor(offset / period_ps);
  }
  ModelRun run = run_model(fit, o);
  StepResponse response;
  for (const auto& c : run.cycles) response.phase_ps.push_back(c.phase_ps);
  response.cycles = run.cycles;
  const std::string& x = setup.suffix;
  for (size_t k = 0; k < response.phase_ps.size(); ++k)
    out << "model_step_phase_ps_k" << k << x << " = " << response.phase_ps[k] << "\n";
  if (!setup.fit) return response;
  if (setup.fit_second) response.decay = fit_decay(response.phase_ps, setup.second_step_cycle);
  else response.decay = fit_decay(response.phase_ps, setup.step_cycle, two ? setup.second_step_cycle : -1);
  out << "model_step_tau_cycles" << x << " = " << response.decay.tau_cycles << "\n"
      << "model_step_tau_ns" << x << " = " << response.decay.tau_cycles * kRef * 1e9 << "\n"
      << "model_step_peak_ps" << x << " = " << response.decay.peak_ps << "\n";
  return response;
}

StepComparison compare_step(const DecayFit& model, const DecayFit& transistor, std::ostream& out) {
  if (!(transistor.tau_cycles > 0) || transistor.peak_ps == 0) throw MeasureError("step comparison: no transistor decay");
  StepComparison c;
  c.settle_err_pct = 100 * (model.tau_cycles - transistor.tau_cycles) / transistor.tau_cycles;
  c.peak_err_pct = 100 * (model.peak_ps - transistor.peak_ps) / std::fabs(transistor.peak_ps);
  // The limits are maxima on the error, so the figures are its size; the signs ride beside them
  out << "settle_err_signed_pct = " << c.settle_err_pct << "\n" << "peak_err_signed_pct = " << c.peak_err_pct << "\n"
      << "settle_err_pct = " << std::fabs(c.settle_err_pct) << "\n" << "peak_err_pct = " << std::fabs(c.peak_err_pct) << "\n";
  return c;
}

OffsetRun model_offset_run(const CornerFit& fit, int code_offset, std::ostream& out, int cycles) {
  const int n = 16;
  ModelOptions o = resume_options(fit, n);
  o.trim = std::clamp(o.trim + code_offset, 0, 255);
  o.cycles = cycles;
  ModelRun run = run_model(fit, o);
  OffsetRun r;
  r.start_trim = o.trim;
  for (const auto& c : run.cycles) {
    r.trim.push_back(c.trim);
    r.phase_ps.push_back(c.phase_ps);
  }
  int size = static_cast<int>(r.trim.size());
  if (size < 32) throw MeasureError("model: offset run too short");

  // Settled: from here on the trim holds two adjacent codes and the phase passes the lock test
  int low = r.trim.back(), high = r.trim.back(), hold = size - 1;
  for (int k = size - 1; k >= 0; --k) {
    if (std::max(high, r.trim[k]) - std::min(low, r.trim[k]) > 1) break;
    low = std::min(low, r.trim[k]);
    high = std::max(high, r.trim[k]);
    hold = k;
  }
  r.final_trim = r.trim.back();
  for (int k = hold; k + 16 <= size; ++k)
    if (model_locked(run, k, k + 16, n)) {
      r.settle_cycles = k;
      break;
    }
  for (int t : r.trim) {
    if (code_offset < 0) r.overshoot_codes = std::max(r.overshoot_codes, t - high);
    else r.overshoot_codes = std::max(r.overshoot_codes, low - t);
  }
  if (r.settle_cycles < 0) r.overshoot_codes = -1;
  std::string name = signed_name(code_offset);
  out << "offset_settle_cycles_" << name << " = " << r.settle_cycles << "\n"
      << "offset_overshoot_codes_" << name << " = " << r.overshoot_codes << "\n"
      << "offset_final_trim_" << name << " = " << r.final_trim << "\n";
  return r;
}

double window_dj(const std::vector<double>& edges, const std::vector<double>& windows, double period) {
  if (windows.size() < 2 || !(period > 0)) throw MeasureError("window jitter: no window or no period");
  auto first = std::lower_bound(edges.begin(), edges.end(), windows.front());
  auto last = std::lower_bound(edges.begin(), edges.end(), windows.back());
  if (last - first < 4) throw MeasureError("window jitter: too few edges");
  // Grid phase: the mean residue against the first edge's grid
  double t0 = *first, sum = 0;
  for (auto it = first; it != last; ++it) sum += *it - (t0 + std::round((*it - t0) / period) * period);
  double phase = t0 + sum / (last - first);
  double worst = 0;
  int filled = 0;
  auto it = first;
  for (size_t w = 0; w + 1 < windows.size(); ++w) {
    double low = 1e300, high = -1e300;
    int count = 0;
    for (; it != last && *it < windows[w + 1]; ++it) {
      if (*it < windows[w]) continue;
      double tie = *it - (phase + std::round((*it - phase) / period) * period);
      low = std::min(low, tie);
      high = std::max(high, tie);
      ++count;
    }
    if (count < 2) continue;
    worst = std::max(worst, high - low);
    ++filled;
  }
  if (filled == 0) throw MeasureError("window jitter: no window holds two edges");
  return worst;
}

LongRun model_long_run(const CornerFit& fit, std::ostream& out, int cycles, int quiet_cycles, std::uint64_t seed) {
  const int n = 16, lock_limit = 1000, lock_settle = 1000;
  // The ring's share of the random-jitter budget
  CornerFit noisy = with_noise(fit, n, 2.5);
  LongRun r;
  for (int quiet = 0; quiet < 2; ++quiet) {
    ModelOptions o = resume_options(quiet ? fit : noisy, n);
    o.cycles = quiet ? quiet_cycles : cycles;
    o.noise = !quiet;
    o.seed = seed;
    ModelRun run = run_model(quiet ? fit : noisy, o);
    if (run.lock_cycle < 0 || run.lock_cycle > lock_limit)
      throw MeasureError(std::string("model: the ") + (quiet ? "quiet" : "long") + " run did not lock within " +
                         std::to_string(lock_limit) + " cycles");
    int from = run.lock_cycle + lock_settle, size = static_cast<int>(run.cycles.size()) - 1;
    if (size - from < 100) throw MeasureError("model: the long run is too short to judge");
    int low = 255, high = 0, steps = 0, lol = 0;
    double square = 0;
    for (int k = run.lock_cycle + 1; k < size; ++k) {
      const CycleRecord& c = run.cycles[k];
      if (c.lol && !run.cycles[k - 1].lol) ++lol;
      if (c.trim != run.cycles[k - 1].trim) ++steps;
      if (k < from) continue;
      low = std::min(low, c.trim);
      high = std::max(high, c.trim);
      if (!std::isfinite(c.phase_ps)) throw MeasureError("model: a settled cycle has no phase");
      square += c.phase_ps * c.phase_ps;
    }
    std::vector<double> windows;
    for (int k = from; k <= size; ++k) windows.push_back(run.cycles[k].t_ref - kRef / (2 * n));
    double dj = window_dj(run.ring_edges, windows, kRef / n) / kPs;
    if (quiet) {
      r.nominal_dj_pp_ps = dj;
      out << "model_dj_pp_ps = " << dj << "\n" << "model_dj_trim_span = " << high - low << "\n";
    } else {
      r.cycles = o.cycles;
      r.lol_events = lol;
      r.trim_span = high - low;
      r.steps = steps;
      r.dj_pp_ps = dj;
      r.phase_rms_ps = std::sqrt(square / (size - from));
      out << "model_long_cycles = " << r.cycles << "\n"
          << "model_long_sigma_ps = " << noisy.jitter_sigma_ps << "\n"
          << "model_long_lol = " << r.lol_events << "\n"
          << "model_long_trim_span = " << r.trim_span << "\n"
          << "model_long_steps = " << r.steps << "\n"
          << "model_long_dj_pp_ps = " << r.dj_pp_ps << "\n"
          << "model_long_phase_rms_ps = " << r.phase_rms_ps << "\n";
    }
  }
  return r;
}

}  // namespace sealock
