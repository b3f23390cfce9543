// sealock-bench logic: sl_ctrl closed around the loop model, and the Icarus reset test
#include "commands.hpp"
#include "logic.hpp"

#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>

namespace sealock {

const std::vector<std::string> kLogicKinds = {"start_states", "edge",   "outside", "band_write", "n_write",
                                              "bad_n",        "rail",   "pause",   "ref_stop",   "retain_track",
                                              "resume",       "trim_write", "ref_step",  "div_slip",  "supply_step"};

namespace {

constexpr int kAddrCtrl = 0, kAddrNsel = 1, kAddrBand = 2, kAddrTrim = 3;
constexpr int kStart = 0x01, kPause = 0x02, kTrack = 0x10, kResume = 0x20, kRelock = 0x40;
constexpr int kStateRingReset = 2, kStateBandSearch = 3, kStateInjSettle = 4, kStateSyncWait = 6, kStateTrimSearch = 11;
constexpr int kStateTrack = 7, kStatePauseInj = 8, kStatePaused = 9, kStateFail = 12;
constexpr int kStatusBadN = 0x80, kStatusRefLost = 0x100;
constexpr double kRefHz = 250e6;

// Two starve-line filter time constants (160 ns) in REF cycles: the fastest tracking step with the filter in
constexpr int kFilterStepCycles = 80;

std::string trimmed(const std::string& text) {
  size_t a = text.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  size_t b = text.find_last_not_of(" \t\r");
  return text.substr(a, b - a + 1);
}

double own_and_child_cpu_minutes() {
  rusage self{};
  getrusage(RUSAGE_SELF, &self);
  double s = self.ru_utime.tv_sec + self.ru_stime.tv_sec + 1e-6 * (self.ru_utime.tv_usec + self.ru_stime.tv_usec);
  return s / 60.0 + child_cpu_minutes();
}

}  // namespace

// Case list

double LogicCase::number(const std::string& key) const {
  auto it = values.find(key);
  if (it == values.end()) throw MeasureError("case " + name + ": no " + key);
  const std::string& v = it->second;
  char* end = nullptr;
  double value = v.rfind("0x", 0) == 0 ? static_cast<double>(std::strtol(v.c_str() + 2, &end, 16))
                                       : std::strtod(v.c_str(), &end);
  if (v.empty() || v == "0x" || end != v.c_str() + v.size() || !std::isfinite(value))
    throw MeasureError("case " + name + ": " + key + " is not a number: " + v);
  return value;
}

double LogicCase::number(const std::string& key, double fallback) const {
  return values.count(key) ? number(key) : fallback;
}

std::string LogicCase::text(const std::string& key, const std::string& fallback) const {
  auto it = values.find(key);
  return it == values.end() ? fallback : it->second;
}

std::vector<LogicCase> parse_logic_cases(const std::string& text, const std::string& where) {
  std::vector<LogicCase> cases;
  std::set<std::string> names;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string body = trimmed(line);
    if (body.empty() || body[0] == '#') continue;
    std::istringstream words(body);
    LogicCase c;
    c.line = number;
    std::string at = where + ":" + std::to_string(number);
    if (!(words >> c.name >> c.kind)) throw MeasureError("logic cases: unparsed line " + at);
    if (std::find(kLogicKinds.begin(), kLogicKinds.end(), c.kind) == kLogicKinds.end())
      throw MeasureError("logic cases: unknown kind " + c.kind + " at " + at);
    if (!names.insert(c.name).second) throw MeasureError("logic cases: repeated name " + c.name + " at " + at);
    std::string pair;
    while (words >> pair) {
      size_t equals = pair.find('=');
      if (equals == std::string::npos || equals == 0 || equals + 1 == pair.size())
        throw MeasureError("logic cases: unparsed value " + pair + " at " + at);
      if (!c.values.emplace(pair.substr(0, equals), pair.substr(equals + 1)).second)
        throw MeasureError("logic cases: repeated key in " + pair + " at " + at);
    }
    cases.push_back(c);
  }
  if (cases.empty()) throw MeasureError("logic cases: no case in " + where);
  return cases;
}

std::vector<LogicCase> read_logic_cases(const std::string& path) { return parse_logic_cases(read_text(path), path); }

std::map<std::string, std::string> parse_logic_misses(const std::string& text, const std::string& where,
                                                      const std::vector<LogicCase>& cases) {
  std::map<std::string, std::string> misses;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string body = trimmed(line);
    if (body.empty() || body[0] == '#') continue;
    std::string at = where + ":" + std::to_string(number);
    size_t gap = body.find_first_of(" \t");
    if (gap == std::string::npos) throw MeasureError("logic misses: no reason at " + at);
    std::string name = body.substr(0, gap), reason = trimmed(body.substr(gap));
    if (reason.empty()) throw MeasureError("logic misses: no reason at " + at);
    bool known = std::any_of(cases.begin(), cases.end(), [&](const LogicCase& c) { return c.name == name; });
    if (!known) throw MeasureError("logic misses: " + name + " is not a case, at " + at);
    if (!misses.emplace(name, reason).second) throw MeasureError("logic misses: repeated name " + name + " at " + at);
  }
  return misses;
}

int log_count(const std::string& log, const std::string& name, const std::string& done_marker) {
  if (log.find(done_marker) == std::string::npos) throw MeasureError("the log has no " + done_marker);
  std::regex line("^" + name + " = (.*)$");
  std::istringstream in(log);
  std::string text;
  int found = 0, value = 0;
  while (std::getline(in, text)) {
    std::smatch m;
    std::string body = trimmed(text);
    if (!std::regex_match(body, m, line)) continue;
    std::string v = m[1];
    if (v.empty() || v.find_first_not_of("0123456789") != std::string::npos)
      throw MeasureError("the log's " + name + " is garbled: " + v);
    value = std::stoi(v);
    ++found;
  }
  if (found != 1) throw MeasureError("the log holds " + std::to_string(found) + " lines of " + name);
  return value;
}

CornerFit scaled_fit(const CornerFit& fit, double factor) {
  if (!(factor > 0)) throw MeasureError("scaled fit: factor must be positive");
  CornerFit scaled = fit;
  for (auto& band : scaled.f_ghz)
    for (auto& f : band) f *= factor;
  return scaled;
}

// Checks on a run

std::vector<std::string> sequence_errors(const ModelRun& run) {
  std::vector<std::string> errors;
  auto add = [&](int k, const std::string& what) {
    if (errors.size() < 4) errors.push_back("cycle " + std::to_string(k) + ": " + what);
  };
  int filtered_step = -1;
  for (size_t k = 0; k < run.cycles.size(); ++k) {
    const CycleRecord& c = run.cycles[k];
    if (c.inj_en && (c.state < kStateInjSettle || c.state > kStateTrack))
      add(k, "injection on in state " + std::to_string(c.state));
    // The filter's bypass is closed through searches and pull-in: FILT high only while tracking in lock
    if (c.filt && !(c.state == kStateTrack && c.locked)) add(k, "FILT high out of lock (state " + std::to_string(c.state) + ")");
    if (c.fail && (c.inj_en || !c.retain)) add(k, "fail without injection off and RETAIN held");
    if (k == 0) continue;
    const CycleRecord& p = run.cycles[k - 1];
    bool band_moved = c.band != p.band, trim_moved = c.trim != p.trim;
    // With the filter in, a trim step at most once in two time constants
    if (trim_moved && c.filt && p.filt) {
      if (filtered_step >= 0 && static_cast<int>(k) - filtered_step < kFilterStepCycles)
        add(k, "a trim step " + std::to_string(k - filtered_step) + " cycles after the last with the filter in");
      filtered_step = static_cast<int>(k);
    }
    bool tracking_step = c.state == kStateTrack && p.state == kStateTrack && !band_moved &&
                         std::abs(c.trim - p.trim) == 1;
    if ((band_moved || trim_moved) && !tracking_step && !c.retain)
      add(k, "codes moved outside a tracking step with RETAIN low (band " + std::to_string(p.band) + " to " +
                 std::to_string(c.band) + ", trim " + std::to_string(p.trim) + " to " + std::to_string(c.trim) +
                 ")");
  }
  return errors;
}

std::vector<std::string> lock_errors(const ModelRun& run, int n) {
  std::vector<std::string> errors;
  // The run's last cycle can end inside its REF period: the window ends before it
  int size = static_cast<int>(run.cycles.size()) - 1;
  if (size < 16) return {"the run holds fewer than 17 cycles"};
  const CycleRecord& last = run.cycles[size - 1];
  if (!last.locked) errors.push_back("not locked at the end (state " + std::to_string(last.state) + ")");
  if (last.fail) errors.push_back("fail set at the end");
  if (!model_locked(run, size - 16, size, n))
    errors.push_back("the model's lock test fails over the last 16 cycles at N = " + std::to_string(n));
  return errors;
}

namespace {

// One case's run and its verdict

struct Verdict {
  std::vector<std::string> errors;
  std::string note;
  void add(const std::vector<std::string>& more, const std::string& where = "") {
    for (const auto& e : more) errors.push_back(where.empty() ? e : where + ": " + e);
  }
  void expect(bool condition, const std::string& what) {
    if (!condition) errors.push_back(what);
  }
};

ModelOptions start_options(int n, int ctrl, int div_start) {
  ModelOptions o;
  o.n = n;
  o.logic = true;
  o.writes = {{0, kAddrNsel, n}, {1, kAddrCtrl, ctrl}};
  o.div_start = div_start;
  double period_ps = 1e12 / (n * kRefHz);
  o.ring_start_ps = std::fmod(div_start * 0.37 * period_ps, period_ps);
  o.cycles = 6000;
  return o;
}

int first_cycle(const ModelRun& run, int from, const std::function<bool(const CycleRecord&)>& test) {
  for (int k = std::max(0, from); k < static_cast<int>(run.cycles.size()); ++k)
    if (test(run.cycles[k])) return k;
  return -1;
}

// Runs to lock, then again with a write or event placed after it; returns the first run's lock cycle
int lock_cycle_of(const CornerFit& fit, ModelOptions o, Verdict& v) {
  o.stop_after_lock = 20;
  ModelRun run = run_model(fit, o);
  if (run.lock_cycle < 0) v.errors.push_back("no lock before the event");
  return run.lock_cycle;
}

double target_hz(int n) { return n * kRefHz; }

// The fit with each band's trim span in log f times span, from its trim-0 frequency (span below 1 narrows the
// overlap between bands)
CornerFit spanned_fit(const CornerFit& fit, double span) {
  CornerFit spanned = fit;
  for (auto& band : spanned.f_ghz)
    for (size_t i = band.size(); i-- > 0;) band[i] = band[0] * std::pow(band[i] / band[0], span);
  return spanned;
}

// After a loss of lock at cycle `lost` (or REF's return after a stop): RETAIN held until the relock, the held-code
// path (injection settle, then SYNC) with no ring reset and no search, and lock again. Returns the relock cycle.
int expect_held_relock(const ModelRun& run, int lost, Verdict& v) {
  int size = static_cast<int>(run.cycles.size());
  int relock = first_cycle(run, lost, [](const CycleRecord& r) { return r.locked; });
  int settle = first_cycle(run, lost, [](const CycleRecord& r) { return r.state == kStateInjSettle; });
  int sync = first_cycle(run, std::max(settle, lost), [](const CycleRecord& r) { return r.state == kStateSyncWait; });
  v.expect(relock > 0, "no relock after the loss");
  int end = relock > 0 ? relock : size;
  v.expect(settle >= 0 && settle < end && sync > settle && sync < end,
           "no injection settle and SYNC between the loss and the relock");
  for (int k = lost; k < end; ++k) {
    const CycleRecord& r = run.cycles[k];
    if (r.state == kStateRingReset || r.state == kStateBandSearch || r.state == kStateTrimSearch) {
      v.errors.push_back("cycle " + std::to_string(k) + ": a ring reset or search (state " + std::to_string(r.state) +
                         ") before the relock, not the held-code path");
      break;
    }
    if (!r.retain) {
      v.errors.push_back("cycle " + std::to_string(k) + ": RETAIN low between the loss and the relock");
      break;
    }
  }
  return relock;
}

// A supply step in lock (C9) through a step response the case gives: S_step rising linearly from 0 to s over
// settle_ns (the bias chain's settling; the review's tt loop run moved the ring's period 1.4% for -20 mV over
// about 12 REF cycles, S about -0.5), then held. A step that breaks lock (a REF period without N ring edges) must
// be flagged: LOL within `within` cycles of the slip, RETAIN high at it, and the loop locked again by the end.
// A step that does not break lock must leave LOL low.
Verdict supply_step_case(const CornerFit& base, const LogicCase& c, int n, int ctrl) {
  Verdict v;
  CornerFit fit = base;
  fit.s_step_t_ns = {0, c.number("settle_ns"), c.number("settle_ns") * 2};
  fit.s_step = {0, c.number("s"), c.number("s")};
  ModelOptions o = start_options(n, ctrl, 0);
  int lock = lock_cycle_of(fit, o, v);
  if (lock < 0) return v;
  int at = lock + static_cast<int>(c.number("after", 400)), within = static_cast<int>(c.number("within", 32));
  o.supply_step_v = c.number("step_mv") * 1e-3;
  o.supply_step_cycle = at;
  o.cycles = at + static_cast<int>(c.number("cycles", 3000));
  ModelRun run = run_model(fit, o);
  v.add(sequence_errors(run));
  v.expect(run.cycles[at - 1].locked, "not locked before the step");
  int slip = first_cycle(run, at, [n](const CycleRecord& r) { return r.ring_edges != n; });
  int lost = first_cycle(run, at, [](const CycleRecord& r) { return r.lol; });
  if (c.text("expect", "lost") == "lost") {
    v.expect(slip > 0, "the step did not break lock (no REF period without " + std::to_string(n) + " ring edges)");
    v.expect(lost > 0 && slip > 0 && lost - slip <= within,
             lost < 0 ? "LOL never raised" : "LOL " + std::to_string(lost - slip) + " cycles after the slip, not within " + std::to_string(within));
    if (lost > 0) v.expect(run.cycles[lost].retain, "RETAIN low at the loss of lock");
    v.note = "slip " + std::to_string(slip - at) + " cycles after the step, LOL " +
             (lost < 0 ? std::string("never") : std::to_string(lost - at) + " cycles after it");
  } else {
    v.expect(slip < 0 && lost < 0, "lock lost through a step that should hold");
    v.note = "lock held through the step";
  }
  v.add(lock_errors(run, n));
  return v;
}

Verdict run_case(const CornerFit& base, const LogicCase& c) {
  Verdict v;
  int n = static_cast<int>(c.number("n", 16));
  int ctrl = static_cast<int>(c.number("ctrl", kStart | kTrack | kRelock));

  if (c.kind == "start_states") {
    // Optionally a corner-like fit: every frequency times scale, the trim's span in log f times span
    CornerFit fit = spanned_fit(scaled_fit(base, c.number("scale", 1.0)), c.number("span", 1.0));
    int worst = -1, worst_state = -1;
    std::vector<int> missed;
    for (int state = 0; state < n; ++state) {
      ModelOptions o = start_options(n, ctrl, state);
      o.stop_after_lock = 100;
      ModelRun run = run_model(fit, o);
      auto errors = lock_errors(run, n);
      auto sequence = sequence_errors(run);
      errors.insert(errors.end(), sequence.begin(), sequence.end());
      if (!errors.empty()) {
        missed.push_back(state);
        v.add(errors, "divider state " + std::to_string(state));
        continue;
      }
      if (run.lock_cycle > worst) {
        worst = run.lock_cycle;
        worst_state = state;
      }
    }
    v.note = "worst lock at cycle " + std::to_string(worst) + " (" + std::to_string(worst * 4e-3) +
             " us) from divider state " + std::to_string(worst_state) + ", " + std::to_string(missed.size()) +
             " states missed";
    return v;
  }

  if (c.kind == "edge" || c.kind == "outside") {
    // Optionally each band's trim span narrowed or widened (span), and the target placed on that fit
    CornerFit spanned = spanned_fit(base, c.number("span", 1.0));
    std::string side = c.text("side", "");
    double margin = c.number("margin_pct") / 100;
    int band = static_cast<int>(c.number("band", 0));
    double t = target_hz(n), factor = 0;
    if (side == "low") factor = t / (fit_frequency(spanned, band, 0) * (1 + margin));
    else if (side == "high") factor = t / (fit_frequency(spanned, band, 255) * (1 - margin));
    else if (side == "overlap")
      factor = t / std::sqrt(fit_frequency(spanned, band, 255) * fit_frequency(spanned, band + 1, 0));
    else if (side == "above") factor = t / (fit_frequency(spanned, 15, 255) * (1 + margin));
    else if (side == "below") factor = t / (fit_frequency(spanned, 0, 0) * (1 - margin));
    else throw MeasureError("case " + c.name + ": side must be low, high, overlap, above or below");
    CornerFit fit = scaled_fit(spanned, factor);
    ModelOptions o = start_options(n, ctrl, static_cast<int>(c.number("div_start", 0)));
    o.cycles = 8000;
    if (c.text("expect", c.kind == "edge" ? "lock" : "fail") == "lock") {
      // With states=all, from every divider start state; the note gives the latest lock
      bool all = c.text("states", "one") == "all";
      int worst = -1;
      for (int state = 0; state < (all ? n : 1); ++state) {
        if (all) o = start_options(n, ctrl, state);
        o.cycles = 8000;
        o.stop_after_lock = 100;
        ModelRun run = run_model(fit, o);
        std::string where = all ? "divider state " + std::to_string(state) : "";
        v.add(lock_errors(run, n), where);
        v.add(sequence_errors(run), where);
        const CycleRecord& last = run.cycles.back();
        double error = fit_frequency(fit, last.band, last.trim) / t - 1;
        if (std::fabs(error) >= 0.003)
          v.add({"the locked codes run " + std::to_string(error * 100) + "% from the target"}, where);
        if (run.lock_cycle > worst) {
          worst = run.lock_cycle;
          v.note = "locked at cycle " + std::to_string(run.lock_cycle) + " (" + std::to_string(run.lock_cycle * 4e-3) +
                   " us)" + (all ? " at the latest, from divider state " + std::to_string(state) : "") + ", band " +
                   std::to_string(last.band) + " trim " + std::to_string(last.trim);
        }
      }
    } else {
      ModelRun run = run_model(fit, o);
      v.add(sequence_errors(run));
      const CycleRecord& last = run.cycles.back();
      v.expect(run.lock_cycle < 0, "sl_ctrl locked at cycle " + std::to_string(run.lock_cycle));
      v.expect(last.fail && last.state == kStateFail, "fail not set at the end (state " + std::to_string(last.state) + ")");
      v.expect(!last.inj_en && last.retain, "injection on or RETAIN low at the end");
      int failed = first_cycle(run, 0, [](const CycleRecord& r) { return r.fail; });
      v.note = "fail from cycle " + std::to_string(failed);
    }
    return v;
  }

  if (c.kind == "band_write" || c.kind == "n_write" || c.kind == "bad_n") {
    ModelOptions o = start_options(n, ctrl, static_cast<int>(c.number("div_start", 0)));
    int lock = lock_cycle_of(base, o, v);
    if (lock < 0) return v;
    int at = lock + 100;
    ModelRun before = run_model(base, [&] { ModelOptions p = o; p.cycles = at + 1; return p; }());
    int band_then = before.cycles.back().band;
    int n_after = n;
    if (c.kind == "band_write") {
      int band = std::clamp(band_then + static_cast<int>(c.number("delta")), 0, 15);
      o.writes.push_back({at, kAddrBand, band});
    } else {
      int written = static_cast<int>(c.number("new_n"));
      o.writes.push_back({at, kAddrNsel, written});
      if (c.kind == "n_write") n_after = written;
    }
    o.cycles = at + 4000;
    ModelRun run = run_model(base, o);
    v.add(sequence_errors(run));
    const CycleRecord& next = run.cycles[at];
    if (c.kind == "bad_n") {
      v.expect(next.status & kStatusBadN, "STATUS.bad_n not set after the write");
      v.expect(next.state == kStateTrack && next.locked, "the refused write moved the sequence or lock");
      int dropped = first_cycle(run, at, [](const CycleRecord& r) { return !r.locked; });
      v.expect(dropped < 0, "lock dropped at cycle " + std::to_string(dropped));
    } else {
      v.expect(next.state == kStateRingReset && !next.inj_en && next.retain,
               "the write did not rerun the sequence with injection off and RETAIN held");
      int relock = first_cycle(run, at + 1, [](const CycleRecord& r) { return r.locked; });
      v.expect(relock > 0, "no relock after the write");
      v.note = "relocked at cycle " + std::to_string(relock) + " (" + std::to_string(relock - at) +
               " after the write), band " + std::to_string(run.cycles.back().band) + " trim " +
               std::to_string(run.cycles.back().trim);
    }
    v.add(lock_errors(run, n_after));
    return v;
  }

  if (c.kind == "rail") {
    int band = static_cast<int>(c.number("band"));
    double margin = c.number("margin_pct") / 100;
    CornerFit fit = scaled_fit(base, target_hz(n) / (fit_frequency(base, band, 255) * (1 + margin)));
    ModelOptions o;
    o.n = n;
    o.logic = true;
    o.preset_start = true;
    o.preset_ctrl = static_cast<int>(c.number("ctrl", kStart | kTrack | kResume | kRelock));
    o.band = band;
    o.trim = static_cast<int>(c.number("trim"));
    o.cycles = 4000;
    ModelRun run = run_model(fit, o);
    v.add(sequence_errors(run));
    int rail = first_cycle(run, 0, [](const CycleRecord& r) { return r.trim == 255; });
    int search = first_cycle(run, std::max(rail, 0), [](const CycleRecord& r) { return r.state == kStateBandSearch; });
    v.expect(rail >= 0, "the trim never reached its rail");
    v.expect(search > rail, "no search after the rail");
    if (search > 0) v.expect(run.cycles[search].retain, "RETAIN low in the search");
    v.add(lock_errors(run, n));
    v.note = "rail at cycle " + std::to_string(rail) + ", search from " + std::to_string(search) + ", band " +
             std::to_string(run.cycles.back().band) + " trim " + std::to_string(run.cycles.back().trim);
    return v;
  }

  if (c.kind == "pause") {
    ModelOptions o = start_options(n, ctrl, 0);
    int lock = lock_cycle_of(base, o, v);
    if (lock < 0) return v;
    int at = lock + 100, length = static_cast<int>(c.number("cycles")), release = at + length;
    o.writes.push_back({at, kAddrCtrl, ctrl | kPause});
    o.writes.push_back({release, kAddrCtrl, ctrl});
    o.cycles = release + 300;
    ModelRun run = run_model(base, o);
    v.add(sequence_errors(run));
    const CycleRecord& held = run.cycles[at - 1];
    // The write lands on REF's falling edge of its cycle and the sequencer answers on the next
    v.expect(run.cycles[at + 1].state == kStatePauseInj && !run.cycles[at + 1].inj_en,
             "injection did not drop a cycle before the pause");
    for (int k = at + 2; k < release; ++k) {
      const CycleRecord& r = run.cycles[k];
      if (r.state != kStatePaused || r.inj_en || !r.retain || r.band != held.band || r.trim != held.trim ||
          (k > at + 2 && r.ring_edges != 0)) {
        v.errors.push_back("cycle " + std::to_string(k) + " of the pause: not paused with codes held and the ring stopped");
        break;
      }
    }
    int released = first_cycle(run, release, [](const CycleRecord& r) { return !r.retain; });
    v.expect(released > 0 && released - release <= 32, "RETAIN not released within 32 cycles of the resume");
    int injecting = first_cycle(run, release, [](const CycleRecord& r) { return r.inj_en; });
    v.expect(injecting > 0 && run.cycles[injecting].trim == held.trim && run.cycles[injecting].band == held.band,
             "the resume did not start from the held codes");
    int sync = first_cycle(run, release, [](const CycleRecord& r) { return r.state == kStateSyncWait; });
    v.expect(sync > 0 && sync < released, "no SYNC before RETAIN's release");
    if (released > 0)
      v.expect(model_locked(run, released, released + 16, n), "the loop fails the lock test over the 16 cycles after RETAIN's release");
    v.add(lock_errors(run, n));
    v.note = "RETAIN released " + std::to_string(released - release) + " cycles after the resume";
    return v;
  }

  if (c.kind == "ref_stop") {
    // REF stops while locked; with states=all from every divider start state (the stop placed one cycle later
    // for each, so that it meets the tracking at a different point). Whether or not CTRL.RELOCK is set, the
    // relock takes the held-code path.
    bool all = c.text("states", "one") == "all";
    int length = static_cast<int>(c.number("cycles"));
    bool expect_lost = c.text("expect", "lost") == "lost";
    int worst = -1, worst_state = -1, missed = 0;
    for (int state = 0; state < (all ? n : 1); ++state) {
      Verdict here;
      ModelOptions o = start_options(n, ctrl, state);
      int lock = lock_cycle_of(base, o, here);
      if (lock >= 0) {
        int at = lock + 100 + state;
        o.ref_stop_cycle = at;
        o.ref_stop_cycles = length;
        o.cycles = at + length + 3000;
        ModelRun run = run_model(base, o);
        here.add(sequence_errors(run));
        const CycleRecord& stopped = run.cycles[at + length - 1];
        here.expect(!stopped.ref, "the model ran REF through the stop");
        int lost = first_cycle(run, at, [](const CycleRecord& r) { return r.lol; });
        if (expect_lost) {
          here.expect(stopped.retain && stopped.lol && !stopped.locked && (stopped.status & kStatusRefLost),
                      "by the end of the stop RETAIN, lol and STATUS.ref_lost are not all set, or locked still is");
          here.expect(run.cycles[run.cycles.size() - 2].status & kStatusRefLost, "STATUS.ref_lost not held after the relock");
        } else {
          // A stop shorter than the watchdog's count: the 64-cycle count, which spans it, loses lock
          here.expect(lost > 0 && lost <= at + length + 64, "no loss of lock from the count within 64 cycles");
          here.expect(!(run.cycles[at + length - 1].status & kStatusRefLost),
                      "ref_lost set by a stop shorter than the watchdog's");
        }
        int relock = lost > 0 ? expect_held_relock(run, std::max(lost, at + length), here) : -1;
        here.expect(lost > 0, "lol never set");
        here.add(lock_errors(run, n));
        if (here.errors.empty() && relock - at - length > worst) {
          worst = relock - at - length;
          worst_state = state;
        }
      }
      if (!here.errors.empty()) {
        ++missed;
        v.add(here.errors, "divider state " + std::to_string(state));
      }
    }
    v.note = "relocked from the held codes at most " + std::to_string(worst) + " cycles after REF returned (divider state " +
             std::to_string(worst_state) + "), " + std::to_string(missed) + " states missed";
    return v;
  }

  if (c.kind == "supply_step") return supply_step_case(base, c, n, ctrl);

  if (c.kind == "ref_step" || c.kind == "div_slip") {
    // REF steps once in lock. A step past half a ring period moves the injection onto the ring's neighbouring
    // edge, so DIV sits a ring period from REFB and EARLY stays one-sided: sl_ctrl must flag LOL within `within`
    // cycles and relock from the held codes. A small step must leave the lock alone.
    ModelOptions o = start_options(n, ctrl, 0);
    int lock = lock_cycle_of(base, o, v);
    if (lock < 0) return v;
    int at = lock + static_cast<int>(c.number("after", 400)), within = static_cast<int>(c.number("within", 0));
    // A divider slip of one ring period, made as a REF step of exactly one locked ring period (T / N): the injected
    // edge moves to the ring's neighbouring edge with no phase error, the ring runs on undisturbed, and DIV sits
    // one ring period from REFB, ahead (REF a period later) or behind (a period earlier)
    if (c.kind == "div_slip") {
      double ring_ps = 1e12 / target_hz(n);
      std::string side = c.text("side", "");
      if (side != "ahead" && side != "behind") throw MeasureError("case " + c.name + ": side must be ahead or behind");
      o.ref_step_ps = side == "ahead" ? ring_ps : -ring_ps;
    } else {
      o.ref_step_ps = c.number("step_ps");
    }
    o.ref_step_cycle = at;
    o.cycles = at + static_cast<int>(c.number("cycles", 3000));
    ModelRun run = run_model(base, o);
    v.add(sequence_errors(run));
    v.expect(run.cycles[at - 1].filt, "the filter not in before the step");
    int lost = first_cycle(run, at, [](const CycleRecord& r) { return r.lol; });
    if (c.text("expect", "lost") == "lost") {
      v.expect(lost > 0 && lost - at <= within, "no loss of lock within " + std::to_string(within) + " cycles of the step");
      int relock = lost > 0 ? expect_held_relock(run, lost, v) : -1;
      v.note = "loss of lock " + std::to_string(lost - at) + " cycles after the step, relocked from the held codes " +
               std::to_string(relock - lost) + " cycles later";
    } else {
      v.expect(lost < 0, "loss of lock at cycle " + std::to_string(lost) + ", " + std::to_string(lost - at) + " after the step");
      v.note = "lock held through the step";
    }
    v.add(lock_errors(run, n));
    return v;
  }

  if (c.kind == "retain_track") {
    ModelOptions o = start_options(n, ctrl, 0);
    o.stop_after_lock = static_cast<int>(c.number("cycles", 400));
    ModelRun run = run_model(base, o);
    v.add(sequence_errors(run));
    v.add(lock_errors(run, n));
    bool hold = (ctrl & 0x08) != 0;
    int steps = 0, wrong = 0;
    for (size_t k = std::max(run.lock_cycle, 1); k < run.cycles.size(); ++k) {
      if (run.cycles[k].trim == run.cycles[k - 1].trim) continue;
      ++steps;
      if (run.cycles[k].retain != hold) ++wrong;
    }
    v.expect(steps > 0, "no tracking step after lock");
    v.expect(wrong == 0, std::to_string(wrong) + " of " + std::to_string(steps) + " tracking steps with RETAIN " +
                             (hold ? "low" : "high"));
    v.note = std::to_string(steps) + " tracking steps after lock";
    return v;
  }

  if (c.kind == "resume") {
    ModelOptions o;
    Codes codes = nearest_codes(base, target_hz(n));
    o.n = n;
    o.logic = true;
    o.preset_start = true;
    o.preset_ctrl = static_cast<int>(c.number("ctrl", kStart | kTrack | kResume));
    o.band = codes.band;
    o.trim = codes.trim + static_cast<int>(c.number("trim_offset", 0));
    o.cycles = 600;
    ModelRun run = run_model(base, o);
    v.add(sequence_errors(run));
    const CycleRecord& first = run.cycles.front();
    v.expect(first.state == kStateInjSettle && first.inj_en && first.band == o.band && first.trim == o.trim,
             "the prologue did not leave sl_ctrl at injection with the preset codes");
    int tracking = first_cycle(run, 0, [](const CycleRecord& r) { return r.state == kStateTrack; });
    v.expect(tracking >= 0 && tracking <= 10, "tracking later than 10 cycles after the prologue");
    v.expect(tracking >= 0 && !run.cycles[tracking].retain, "RETAIN not released on tracking from held codes");
    int sync = first_cycle(run, 0, [](const CycleRecord& r) { return r.state == kStateSyncWait; });
    v.expect(sync > 0 && sync < tracking, "no SYNC before tracking");
    v.add(lock_errors(run, n));
    v.note = "tracking from cycle " + std::to_string(tracking) + ", locked at " + std::to_string(run.lock_cycle);
    return v;
  }

  if (c.kind == "trim_write") {
    ModelOptions o;
    Codes codes = nearest_codes(base, target_hz(n));
    o.n = n;
    o.logic = true;
    o.preset_start = true;
    o.preset_ctrl = static_cast<int>(c.number("ctrl"));
    o.band = codes.band;
    o.trim = codes.trim;
    int at = 150, written = codes.trim + static_cast<int>(c.number("delta"));
    o.writes = {{at, kAddrTrim, written}};
    o.cycles = 400;
    ModelRun run = run_model(base, o);
    v.add(sequence_errors(run));
    const CycleRecord& before = run.cycles[at - 1];
    const CycleRecord& after = run.cycles[at];
    if (o.preset_ctrl & kTrack) {
      v.expect(std::abs(after.trim - before.trim) <= 1, "a TRIM write while tracking moved the code");
    } else {
      v.expect(after.trim == written, "the TRIM write in manual mode did not load the code");
      bool held = true;
      for (int k = at; k < at + 8; ++k) held &= run.cycles[k].retain;
      v.expect(held, "RETAIN not held for 8 cycles after the TRIM write");
      v.expect(run.cycles.back().trim == written, "the trim moved in manual mode");
    }
    v.note = "trim " + std::to_string(before.trim) + " to " + std::to_string(after.trim) + " on the write";
    return v;
  }

  throw MeasureError("case " + c.name + ": kind " + c.kind + " has no runner");
}

// Icarus runs: the reset test and the transistor bench's d_cosim fixture alone

std::string run_icarus(const Setup& s, const std::string& folder, const std::string& name,
                       const std::vector<std::string>& sources) {
  std::string command = "cd '" + folder + "' && iverilog -g2012 -o " + name + ".vvp";
  for (const auto& f : sources) command += " '" + s.root + "/" + f + "'";
  command += " > " + name + ".build.log 2>&1 && vvp -n " + name + ".vvp > " + name + ".log 2>&1";
  progress("icarus: " + name);
  int status = std::system(command.c_str());
  if (status != 0) throw MeasureError("icarus " + name + " failed, see " + folder + "/" + name + "*.log");
  return read_text(folder + "/" + name + ".log");
}

// The same fixture under Verilator with timing, as the transistor bench builds it for d_cosim
std::string run_verilator_fixture(const Setup& s, const std::string& folder) {
  std::string command = "cd '" + folder + "' && verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style" +
                        " --top-module sl_ctrl_cosim_tb -Mdir fixture_obj_dir '" + s.root +
                        "/benches/logic/sl_ctrl_cosim_tb.sv' '" + s.root + "/benches/cosim/sl_ctrl_cosim.v' '" +
                        s.root + "/rtl/sl_ctrl.sv' > fixture_verilator.build.log 2>&1" +
                        " && fixture_obj_dir/Vsl_ctrl_cosim_tb > fixture_verilator.log 2>&1";
  progress("verilator: fixture");
  int status = std::system(command.c_str());
  if (status != 0) throw MeasureError("verilator fixture run failed, see " + folder + "/fixture_verilator*.log");
  return read_text(folder + "/fixture_verilator.log");
}

}  // namespace

int run_logic(const Setup& s) {
  std::string folder = s.dir + "/logic";
  make_dirs(folder);
  CornerFit fit = read_fit(s.root + "/tests/cases/fit_tt.txt");
  auto cases = read_logic_cases(s.root + "/tests/cases/logic_cases.txt");
  const std::string misses_path = s.root + "/tests/cases/logic_misses.txt";
  auto misses = parse_logic_misses(read_text(misses_path), misses_path, cases);

  // Closed-loop cases
  std::vector<std::string> failed;
  for (const auto& c : cases) {
    progress("case " + c.name);
    Verdict v;
    try {
      v = run_case(fit, c);
    } catch (const MeasureError& e) {
      v.errors.push_back(std::string("could not run: ") + e.what());
    }
    std::cout << "case " << c.name << " (" << c.kind << "): " << (v.errors.empty() ? "pass" : "FAIL");
    if (!v.note.empty()) std::cout << ", " << v.note;
    std::cout << "\n";
    for (const auto& e : v.errors) std::cout << "  " << e << "\n";
    if (!v.errors.empty()) failed.push_back(c.name);
  }

  // The fixture that starts sl_ctrl in the transistor loop bench, in both simulators
  for (const std::string simulator : {"icarus", "verilator"}) {
    int errors = 0;
    try {
      std::string log = simulator == "icarus"
                            ? run_icarus(s, folder, "fixture",
                                         {"benches/logic/sl_ctrl_cosim_tb.sv", "benches/cosim/sl_ctrl_cosim.v",
                                          "rtl/sl_ctrl.sv"})
                            : run_verilator_fixture(s, folder);
      errors = log_count(log, "fixture_errors", "fixture_test_done");
    } catch (const MeasureError& e) {
      std::cout << "  fixture: " << e.what() << "\n";
      errors = -1;
    }
    std::cout << "case cosim_fixture_" << simulator << " (" << simulator << "): " << (errors == 0 ? "pass" : "FAIL")
              << "\n";
    if (errors != 0) failed.push_back("cosim_fixture_" + simulator);
  }

  // Reset test: every output known once reset is applied
  std::string log = run_icarus(s, folder, "reset", {"benches/logic/sl_ctrl_reset_tb.sv", "rtl/sl_ctrl.sv"});
  int unknown = log_count(log, "unknown_outputs", "reset_test_done");

  std::cout << "cases = " << cases.size() + 2 << "\n";
  // A listed case that fails is a listed miss; one that passes is printed so that the list is brought up to date,
  // and counts as a failure until it is
  std::vector<std::string> unlisted, listed;
  for (const auto& name : failed) (misses.count(name) ? listed : unlisted).push_back(name);
  for (const auto& [name, reason] : misses) {
    if (std::find(failed.begin(), failed.end(), name) != failed.end()) continue;
    std::cout << "listed miss now passes (take it off " << misses_path << "): " << name << "\n";
    unlisted.push_back(name);
  }
  std::cout << "failures = " << unlisted.size() << "\n";
  for (const auto& name : unlisted) std::cout << "failed case: " << name << "\n";
  std::cout << "listed_misses = " << listed.size() << "\n";
  for (const auto& name : listed) std::cout << "listed miss: " << name << " (" << misses.at(name) << ")\n";
  std::cout << "unknown_outputs = " << unknown << "\n";
  std::cout << "cpu_min = " << own_and_child_cpu_minutes() << "\n";
  return 0;
}

}  // namespace sealock
