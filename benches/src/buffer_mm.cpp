// sealock-bench buffer_mm: CKOUT's duty cycle over 30 mismatch seeds of band DAC, ring, retain gate and buffer.
// Each seed's ring runs on VCP and VCN at its own chain's operating point (bias and trim DAC nominal, band DAC
// with the seed's mismatch) at the nominal chain's 4 GHz code. The chain's dynamic response is not in the
// ring's transient: there VCP and VCN are sources at that operating point, as the starve-line filter holds
// the line in lock; with the whole chain in the transient the duties at tt agreed within 0.04% at 1.7 times
// the CPU, and three corners found no operating point (doc/failures.md).
#include "commands.hpp"
#include "mismatch.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>

namespace sealock {

namespace {

const std::vector<std::string> kChain = {"sl_bias", "sl_trimdac"};
// The band DAC's copy and VCP diodes set the ring's P to N current ratio, so its mismatch moves the duty too
const std::vector<std::string> kMismatched = {"sl_fsdac", "sl_ring", "sl_retain"};

// Tuning runs take steps of at most 1.5 ps, 167 a period at 4 GHz, and duty runs 2 ps, 125 a period: at 2 ps
// five seeds' duties at tt came within 0.006 point of their duties at 1.5 ps. The glitch bench's ring stopped on
// 'timestep too small' at 2 ps, so a duty run that stops is run again at 1.5 ps. A duty run ends after 5 periods
// at 95% of 4 GHz: each period's duty agreed within 0.002 point with the others from the first counted one on
// (tt, 7 periods at 1 ps). A seed whose CKOUT rises only 4 times by then, too few for CKBUF's duty (1 of 30 at
// ss_cold, 2 at ff_hot), is run again over 7 periods
constexpr double kTuneStep = 1.5e-12, kDutyStep = 2e-12;
constexpr int kDutyPeriods = 5, kLongDutyPeriods = 7;

struct Bias {
  double vcp = 0, vcn = 0;
};

// VCP and VCN of a chain (the cells given: nominal, or one seed's) at a code, from its operating point
Bias chain_bias(const Setup& s, const std::string& folder, const std::string& cells, int band, int trim) {
  prepare_folder(s, folder, cells, ".param band=" + std::to_string(band) + " trim=" + std::to_string(trim) + "\n");
  auto r = run_ngspice(folder, s.root + "/benches/buffer_mm_bias.sp");
  if (!r.figures.count("vcp_v") || !r.figures.count("vcn_v")) throw MeasureError("no bias printed in " + folder);
  return {r.figures["vcp_v"], r.figures["vcn_v"]};
}

struct Clock {
  double f = 0, duty = 0, duty_ckbuf = 0;
};

// Ring, retain gate and buffer free-running from that bias at steps of at most tmax: the frequency over the last
// four periods of NINJ, and when asked CKOUT's duty over its whole periods after the first (the retain gate opens
// about two periods after the ring starts, and the duty holds from the first period on)
Clock free_run(const Setup& s, const std::string& folder, const std::string& cells, const Bias& bias, double f_guess,
               int periods, bool duty, double tmax) {
  double tstop = 350e-12 + periods / f_guess;
  std::ostringstream p;
  p << ".param vcp=" << bias.vcp << " vcn=" << bias.vcn << " tstop=" << tstop << " tmax=" << tmax << "\n";
  prepare_folder(s, folder, cells, p.str());
  try {
    auto r = run_ngspice(folder, s.root + "/benches/buffer_mm.sp");
    if (!r.figures.count("t_end") || r.figures["t_end"] < tstop * 0.9999)
      throw MeasureError("the ring run ended before its stop time in " + folder);
  } catch (const MeasureError& e) {
    // Run a stopped duty run again at the tuning runs' step; a run that stops there fails the bench
    if (tmax <= kTuneStep) throw;
    progress(std::string(e.what()) + "; running it again at steps of 1.5 ps");
    return free_run(s, folder, cells, bias, f_guess, periods, duty, kTuneStep);
  }

  double vdd = header_vdd(read_text(s.header));
  Waveforms w = read_wrdata(folder + "/buffer.txt", {"ckout", "ckbuf", "ninj"});
  auto ninj = crossings(w.time, w.at("ninj"), vdd / 2, Edge::falling);
  const int counted = 4;
  if (ninj.size() < counted + 1) throw MeasureError("the ring made fewer than 5 periods in " + folder);
  Clock c;
  c.f = counted / (ninj.back() - ninj[ninj.size() - 1 - counted]);
  if (!duty) return c;

  auto rise = crossings(w.time, w.at("ckout"), vdd / 2, Edge::rising);
  auto fall = crossings(w.time, w.at("ckout"), vdd / 2, Edge::falling);
  if (rise.size() < 5 && periods < kLongDutyPeriods) {
    // Run a slow seed again over the longer span, so CKBUF too has two whole periods inside CKOUT's
    progress("CKOUT rose " + std::to_string(rise.size()) + " times in " + folder + "; running it again over " +
             std::to_string(kLongDutyPeriods) + " periods");
    return free_run(s, folder, cells, bias, f_guess, kLongDutyPeriods, duty, tmax);
  }
  if (rise.size() < 5) throw MeasureError("CKOUT made fewer than 4 whole periods in " + folder);
  c.duty = duty_percent(rise, fall, rise[1], rise.back());
  auto buffer_rise = crossings(w.time, w.at("ckbuf"), vdd / 2, Edge::rising);
  auto buffer_fall = crossings(w.time, w.at("ckbuf"), vdd / 2, Edge::falling);
  c.duty_ckbuf = duty_percent(buffer_rise, buffer_fall, rise[1], rise.back());
  return c;
}

// Frequency at a code through the nominal chain's bias
double code_frequency(const Setup& s, const std::string& cells, int band, int trim) {
  double guess = 2.0e9 * std::pow(1.07, band);
  std::string code = "_b" + std::to_string(band) + "_t" + std::to_string(trim);
  Bias bias = chain_bias(s, s.dir + "/bias" + code, cells, band, trim);
  std::string folder = s.dir + "/ring" + code;
  double f = free_run(s, folder, cells, bias, guess * 0.8, 6, false, kTuneStep).f;
  std::ostringstream line;
  line << "ring band " << band << " trim " << trim << ": " << f * 1e-9 << " GHz";
  progress(line.str());
  return f;
}

// The tuning search of the loop bench, on ring, retain and buffer from the chain's bias: bisect the bands at
// mid trim, take the neighbour whose trim lands nearer mid-range, interpolate the trim in log frequency
// between its rails and correct once
std::pair<int, int> find_code(const Setup& s, const std::string& cells) {
  int lo = 0, hi = 15;
  std::map<int, double> mid;
  while (lo < hi) {
    int b = (lo + hi + 1) / 2;
    mid[b] = code_frequency(s, cells, b, 128);
    if (mid[b] > kTarget) hi = b - 1;
    else lo = b;
  }
  int band = lo;
  if (!mid.count(band)) mid[band] = code_frequency(s, cells, band, 128);
  if (band < 15) {
    if (!mid.count(band + 1)) mid[band + 1] = code_frequency(s, cells, band + 1, 128);
    if (std::log(mid[band + 1] / kTarget) < std::log(kTarget / mid[band])) ++band;
  }
  double f0 = code_frequency(s, cells, band, 0), f255 = code_frequency(s, cells, band, 255);
  if (f0 > kTarget || f255 < kTarget) throw MeasureError("band " + std::to_string(band) + " does not reach 4 GHz");
  double per_code = std::log(f255 / f0) / 255.0;
  int trim = std::clamp(static_cast<int>(std::lround(std::log(kTarget / f0) / per_code)), 0, 255);
  double f = code_frequency(s, cells, band, trim);
  int refined = std::clamp(static_cast<int>(std::lround(trim + std::log(kTarget / f) / per_code)), 0, 255);
  return {band, refined};
}

}  // namespace

int run_buffer_mm(const Setup& s) {
  std::string cells = cells_text(s);
  std::vector<std::string> used = kChain;
  used.insert(used.end(), kMismatched.begin(), kMismatched.end());
  check_cells(s, cells, used);
  double cpu_start = child_cpu_minutes();
  check_delvtrand(s, s.dir + "/delvtrand");

  // The 4 GHz code of the nominal chain, which every seed runs at on its own chain
  auto [band, trim] = find_code(s, cells);
  Bias bias = chain_bias(s, s.dir + "/bias_nominal", cells, band, trim);
  Clock nominal = free_run(s, s.dir + "/buffer_nominal", cells, bias, kTarget * 0.95, kDutyPeriods, true, kDutyStep);
  std::cout << "band = " << band << "\n" << "trim = " << trim << "\n"
            << "vcp_v = " << bias.vcp << "\n" << "vcn_v = " << bias.vcn << "\n"
            << "f_ghz = " << nominal.f * 1e-9 << "\n"
            << "duty_nominal_pct = " << nominal.duty << "\n"
            << "duty_ckbuf_nominal_pct = " << nominal.duty_ckbuf << "\n";

  // Every seed's duty is printed under the row's own name, so each one is held to it
  std::vector<double> duties;
  std::ostringstream table;
  table << "# seed, CKOUT duty (%), CKBUF duty (%), frequency (GHz), VCP (V), VCN (V), corner " << s.corner << "\n";
  for (int seed = 1; seed <= kSeeds; ++seed) {
    auto mismatch = with_mismatch(cells, kMismatched, seed);
    std::string tag = "_s" + std::to_string(seed);
    Bias own = chain_bias(s, s.dir + "/bias" + tag, mismatch.text, band, trim);
    Clock c = free_run(s, s.dir + "/buffer" + tag, mismatch.text, own, kTarget * 0.95, kDutyPeriods, true, kDutyStep);
    std::cout << "seed " << seed << "\n";
    duties.push_back(c.duty);
    table << seed << " " << c.duty << " " << c.duty_ckbuf << " " << c.f * 1e-9 << " " << own.vcp << " " << own.vcn
          << "\n";
    std::cout << "duty_pct = " << c.duty << "\n"
              << "duty_ckbuf_pct" << tag << " = " << c.duty_ckbuf << "\n"
              << "f_ghz" << tag << " = " << c.f * 1e-9 << "\n"
              << "vcp_v" << tag << " = " << own.vcp << "\n"
              << "vcn_v" << tag << " = " << own.vcn << "\n";
    progress("seed " + std::to_string(seed) + ": duty " + std::to_string(c.duty) + "%");
  }

  write_text(s.dir + "/buffer_seeds.txt", table.str());
  size_t worst = 0;
  double furthest = furthest_from(duties, 50.0, &worst);
  auto stat = mean_plus_3sigma(duties);
  std::cout << "duty_worst_pct = " << furthest << "\n" << "duty_worst_seed = " << worst + 1 << "\n"
            << "duty_mean_pct = " << stat.mean << "\n" << "duty_sigma_pct = " << stat.sigma << "\n";
  std::cout << "corner " << s.corner << "\n" << "cpu_min = " << child_cpu_minutes() - cpu_start << "\n";
  return 0;
}

}  // namespace sealock
