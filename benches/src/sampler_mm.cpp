// sealock-bench sampler_mm: the sampler's time offset over 30 mismatch seeds
#include "commands.hpp"
#include "mismatch.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>

namespace sealock {

namespace {

// Trials at the REF period: the sampler's balance moves with the time since its last decision
const double kTrialPeriod = kRefPeriod, kFirstTrial = 100e-12;
const double kHistoryAt = 30e-12, kDecisionAt = kTrialPeriod - 50e-12;
const double kMaxBracket = 0.5e-12;

// Recorded inputs of the deterministic-jitter sum, not measured here: DJ of the locked transistor loop
// (loop bench, the commit that first locked tt, ss_hot and ff_hot) and beta of the injector's transfer curve
// at tt (blk_inj_ptc, early 0.675, late 0.686), taken at every corner until a bench prints beta there
struct Recorded {
  const char* corner;
  double dj_ps;
};
const Recorded kRecordedDj[] = {{"tt", 3.46}, {"ss_hot", 2.72}, {"ff_hot", 5.51}};
const double kRecordedBeta = 0.68;
const double kDjLimitPs = 6.0;

// Breakpoints 3 ps apart from D's earliest rise until Q has settled, 10 ps around the falls, so the step can
// grow to tmax between edges without running into one (an ASAP7 step of a few ps into an edge aborts). Each
// breakpoint restarts the step small, so they cost most of a run's points: the paced span ends 130 ps into a
// trial (Q settles by about 110 ps) and the falls take breakpoints 10 ps apart; at 20 ps two of five seeds
// stopped on 'timestep too small' (tt). A stopped run is run again with the earlier pacing (3 ps to 165 ps,
// 5 ps around the falls, tmax 40 ps), under which every decision of five seeds at tt came out the same.
struct Pacing {
  long rise_end, fall_gap;
  const char* tmax;
};
const Pacing kPacing = {130, 10, "200p"}, kSafePacing = {165, 5, "40p"};

std::string pace_source(int trials, const Pacing& pacing) {
  std::ostringstream out;
  out << "* breakpoints around every edge\nvpace pace 0 pwl(0 0";
  int points = 0;
  auto point = [&](long ps) {
    out << (points % 8 == 0 ? "\n+" : "") << " " << ps << "p " << (points % 2);
    ++points;
  };
  long first = std::lround(kFirstTrial * 1e12), period = std::lround(kTrialPeriod * 1e12);
  for (int k = 0; k < trials; ++k) {
    long start = first + k * period;
    for (long t = start + 4; t <= start + pacing.rise_end; t += 3) point(t);
    for (long t = start + period / 2 + 10; t <= start + period / 2 + 140; t += pacing.fall_gap) point(t);
  }
  out << ")\nrpace pace 0 1k\n";
  return out.str();
}

struct Search {
  Balance after_win, after_loss;
  double replica = 0, x_after_win = 0, x_after_loss = 0;
  double offset() const { return (after_win.point + after_loss.point) / 2; }
};

// One run: a history trial, then both searches from their starts, steps halving from x_step (ps at the sources);
// trials that only hand over to the other search join the balance as far-off points
Search search(const Setup& s, const std::string& folder, const std::string& cells, double vdd, double x_win,
              double x_loss, double x_step, int trials) {
  double tstop = kFirstTrial + trials * kTrialPeriod;
  auto run = [&](const Pacing& pacing) {
    std::ostringstream p;
    p << ".param trial_period=" << kTrialPeriod << " t_first=" << kFirstTrial << " trials=" << trials
      << " tmax=" << pacing.tmax << "\n"
      << ".param x_early=-20 x_late=45 x_win_start=" << x_win << " x_loss_start=" << x_loss << " x_step=" << x_step
      << "\n";
    prepare_folder(s, folder, cells, p.str());
    write_text(folder + "/pace.sp", pace_source(trials, pacing));
    auto r = run_ngspice(folder, s.root + "/benches/sampler_mm.sp");
    if (!r.figures.count("t_end") || r.figures["t_end"] < tstop * 0.9999)
      throw MeasureError("the sampler run ended before its stop time in " + folder);
  };
  try {
    run(kPacing);
  } catch (const MeasureError& e) {
    // Run a stopped run again with the earlier pacing; a run that stops there fails the bench
    progress(std::string(e.what()) + "; running it again with the earlier pacing");
    run(kSafePacing);
  }

  Waveforms w = read_wrdata(folder + "/trials.txt", {"clock", "data", "q", "strobe", "x_after_win", "x_after_loss"});
  auto list = read_trials(w, vdd, kFirstTrial, kTrialPeriod, trials, kHistoryAt, kDecisionAt);

  // The first trial only sets the history; the others split by the decision before them
  std::vector<Trial> after_win, after_loss;
  Search out;
  std::ostringstream log;
  log << "# trial, decision before, D minus CLK (ps), strobe minus CLK (ps), decision\n";
  for (size_t k = 0; k < list.size(); ++k)
    log << k << " " << list[k].history << " " << list[k].data_clock * 1e12 << " " << list[k].strobe_clock * 1e12
        << " " << list[k].decision << "\n";
  write_text(folder + "/decisions.txt", log.str());
  for (size_t k = 1; k < list.size(); ++k) {
    (list[k].history == 1 ? after_win : after_loss).push_back(list[k]);
    out.replica += list[k].strobe_clock / (list.size() - 1);
  }
  out.after_win = sampler_balance(after_win, kMaxBracket);
  out.after_loss = sampler_balance(after_loss, kMaxBracket);
  out.x_after_win = w.at("x_after_win").back();
  out.x_after_loss = w.at("x_after_loss").back();
  return out;
}

}  // namespace

int run_sampler_mm(const Setup& s) {
  std::string cells = cells_text(s);
  check_cells(s, cells, {"sl_sampler"});
  double cpu_start = child_cpu_minutes();
  double vdd = header_vdd(read_text(s.header));
  check_delvtrand(s, s.dir + "/delvtrand");

  // Nominal balance over +-32 ps. The sampler balances at equal arrival of CLK and D by design, so every offset is
  // D minus CLK at balance; the strobe's delay behind CLK (its pass gate) is printed beside it
  progress("sampler without mismatch");
  Search nominal = search(s, s.dir + "/sampler_nominal", cells, vdd, 0, 0, 16, 24);
  double replica_ps = nominal.replica * 1e12;
  std::cout << "balance_after_win_nominal_ps = " << nominal.after_win.point * 1e12 << "\n"
            << "balance_after_loss_nominal_ps = " << nominal.after_loss.point * 1e12 << "\n"
            << "hysteresis_nominal_ps = " << (nominal.after_win.point - nominal.after_loss.point) * 1e12 << "\n"
            << "bracket_nominal_ps = " << std::max(nominal.after_win.bracket, nominal.after_loss.bracket) * 1e12 << "\n"
            << "strobe_delay_nominal_ps = " << replica_ps << "\n"
            << "offset_nominal_ps = " << nominal.offset() * 1e12 << "\n";

  // Each seed from the nominal balance, over a wide range again when a balance lies outside. A 1 ps step reaches
  // +-1.4 ps (the steps shrink as they are taken, 0.72 of x_step at the first) and closes within 0.4 ps in 10
  // trials; seed sigma is 0.2 to 0.4 ps at the five corners, so no seed needs the wide run it needed at 0.5 ps
  std::vector<double> offsets;
  std::ostringstream table;
  table << "# seed, offset (ps), balance after a win and after a loss (ps, DIV minus CLK), corner "
        << s.corner << "\n";
  for (int seed = 1; seed <= kSeeds; ++seed) {
    auto mismatch = with_mismatch(cells, {"sl_sampler"}, seed);
    std::string folder = s.dir + "/sampler_s" + std::to_string(seed);
    progress("seed " + std::to_string(seed));
    Search found;
    try {
      found = search(s, folder, mismatch.text, vdd, nominal.x_after_win, nominal.x_after_loss, 1, 10);
    } catch (const OutsideRange&) {
      progress("seed " + std::to_string(seed) + ": a search did not close within +-1.4 ps, searching +-11 ps");
      found = search(s, folder + "_wide", mismatch.text, vdd, nominal.x_after_win, nominal.x_after_loss, 8, 24);
    }
    double offset = found.offset() * 1e12;
    offsets.push_back(offset);
    table << seed << " " << offset << " " << found.after_win.point * 1e12 << " " << found.after_loss.point * 1e12
          << "\n";
    std::cout << "offset_ps_s" << seed << " = " << offset << "\n"
              << "hysteresis_ps_s" << seed << " = " << (found.after_win.point - found.after_loss.point) * 1e12 << "\n"
              << "strobe_delay_ps_s" << seed << " = " << found.replica * 1e12 << "\n"
              << "bracket_ps_s" << seed << " = "
              << std::max(found.after_win.bracket, found.after_loss.bracket) * 1e12 << "\n";
  }
  if (offsets.size() != kSeeds) throw MeasureError("a seed is missing");
  write_text(s.dir + "/sampler_seeds.txt", table.str());

  // abs(mean) + 3 sigma of DIV against CLK at balance
  auto stat = mean_plus_3sigma(offsets);
  std::cout << "offset_mean_ps = " << stat.mean << "\n"
            << "offset_sigma_ps = " << stat.sigma << "\n"
            << "offset_ps = " << stat.figure << "\n";

  // Nominal DJ plus beta times the offset, from recorded inputs
  bool recorded = false;
  for (const auto& r : kRecordedDj) {
    if (s.corner != r.corner) continue;
    recorded = true;
    double sum = r.dj_ps + kRecordedBeta * stat.figure;
    std::cout << "dj_recorded_ps = " << r.dj_ps << "\n"
              << "beta_recorded = " << kRecordedBeta << "\n"
              << "dj_with_offset_ps = " << sum << "\n"
              << "dj_with_offset_fits = " << (sum <= kDjLimitPs ? 1 : 0) << "\n";
  }
  if (!recorded) std::cout << "no recorded DJ at corner " << s.corner << ": dj_with_offset_ps not formed\n";

  std::cout << "corner " << s.corner << "\n" << "cpu_min = " << child_cpu_minutes() - cpu_start << "\n";
  return 0;
}

}  // namespace sealock
