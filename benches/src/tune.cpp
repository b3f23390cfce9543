// sealock-bench tune: the whole core tuned to the target; sealock-bench tuning: the datasheet's table
#include "commands.hpp"
#include "part_chain.hpp"
#include "tune.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

namespace sealock {

std::string tune_folder(const Setup& s, int band, int trim) {
  return s.dir + "/tune_b" + std::to_string(band) + "_t" + std::to_string(trim);
}

std::string ref_stimulus(const std::vector<double>& rises, double high, double vdd) {
  const double edge = 15e-12;
  std::ostringstream w;
  w.precision(12);
  w << "Vrefsrc refsrc 0 PWL(0 0";
  for (double t : rises) w << "\n+ " << t << " 0 " << t + edge << " " << vdd << " " << t + high << " " << vdd << " "
                           << t + high + edge << " 0";
  w << ")\nXrefa 0 vddb refsrc refa INVx2_ASAP7_75t_R\nXrefb 0 vddb refa ref INVx2_ASAP7_75t_R\n";
  return w.str();
}

double tune_point(const Setup& s, const std::string& cells, int band, int trim, double f_slowest, int nsel,
                  bool full) {
  std::string folder = tune_folder(s, band, trim);
  // The deck measures falls 6 to 14: room for 15 periods at the slowest frequency, then the REF edge
  double tstop = 15.0 / f_slowest + 0.5e-9;
  // One REF edge 0.4 ns before the stop, after the frequency measure: with injection off it pulls nothing,
  // and gives the step fit REF's delay to the injector's replica at this code
  double ref_source = tstop - 0.4e-9;
  // Stop a short run where the REF edge would begin; its time points up to there are the full run's, as the
  // run's first step and breakpoints do not depend on its stop, so its f is the full run's to the digit
  double stop = full ? tstop : ref_source;
  double tmax = 1.0 / (100.0 * 6e9);
  std::ostringstream p;
  p << ".param band=" << band << " trim=" << trim << " nsel=" << nsel << "\n"
    << ".param tstop=" << stop << " tmax=" << tmax << "\n";
  prepare_folder(s, folder, cells, p.str());
  double vdd = header_vdd(read_text(s.header));
  write_text(folder + "/stimulus.sp",
             "* injection off, one REF edge after the frequency measure\nXinj inj_en pin level=0\n" +
                 ref_stimulus({ref_source}, 0.2e-9, vdd));
  std::ostringstream edge;
  edge.precision(12);
  edge << ref_source << "\n";
  write_text(folder + "/ref_source.txt", edge.str());
  auto r = run_ngspice(folder, s.root + "/benches/loop_tune.sp");
  if (!r.figures.count("t_end") || r.figures["t_end"] < stop * 0.9999)
    throw MeasureError("a tuning run ended before its stop time");
  auto it = r.figures.find("f_ghz");
  if (it == r.figures.end()) throw MeasureError("tuning run printed no f_ghz");
  double f = it->second * 1e9;
  std::ostringstream line;
  line << "tune band " << band << " trim " << trim << ": " << it->second << " GHz" << (full ? "" : " (short run)");
  progress(line.str());
  return f;
}

// Find band and trim for the target: bisect the bands at mid trim, take the neighbour whose trim code lands
// nearer mid-range, then interpolate the trim in log frequency between its rails and correct once
TunePoint tune(const Setup& s, const std::string& cells) {
  int lo = 0, hi = 15;
  std::map<int, double> mid;
  // the slowest a band runs at any trim, from a rough band plan
  auto guess = [](int band) { return 0.8 * 2.0e9 * std::pow(1.07, band); };
  while (lo < hi) {
    int b = (lo + hi + 1) / 2;
    mid[b] = tune_point(s, cells, b, 128, guess(b));
    if (mid[b] > kTarget) hi = b - 1;
    else lo = b;
  }
  int band = lo;
  if (!mid.count(band)) mid[band] = tune_point(s, cells, band, 128, guess(band));
  if (band < 15) {
    if (!mid.count(band + 1)) mid[band + 1] = tune_point(s, cells, band + 1, 128, guess(band + 1));
    double above = std::log(kTarget / mid[band]), below = std::log(mid[band + 1] / kTarget);
    if (below < above) ++band;
  }
  double f0 = tune_point(s, cells, band, 0, guess(band));
  double f255 = tune_point(s, cells, band, 255, guess(band));
  if (f0 > kTarget || f255 < kTarget) throw MeasureError("band " + std::to_string(band) + " does not reach the target");
  double per_code = std::log(f255 / f0) / 255.0;
  int trim = std::clamp(static_cast<int>(std::lround(std::log(kTarget / f0) / per_code)), 0, 255);
  double f = tune_point(s, cells, band, trim, guess(band));
  int refined = std::clamp(static_cast<int>(std::lround(trim + std::log(kTarget / f) / per_code)), 0, 255);
  if (refined != trim) {
    trim = refined;
    f = tune_point(s, cells, band, trim, guess(band));
  }
  std::cout << "tune_band = " << band << "\n" << "tune_trim = " << trim << "\n"
            << "tune_f_ghz = " << f * 1e-9 << "\n" << "tune_lsb_pct = " << 100 * per_code << "\n";
  return {band, trim, f};
}

int corrected_trim(int trim, double f, double target, double lsb_log) {
  if (!(f > 0) || !(target > 0) || !(lsb_log > 0)) throw MeasureError("trim correction: no frequency, target or step");
  return std::clamp(static_cast<int>(std::lround(trim + std::log(target / f) / lsb_log)), 0, 255);
}

double trim_step_log(double f_before, int trim_before, double f_after, int trim_after) {
  if (!(f_before > 0) || !(f_after > 0) || trim_after == trim_before)
    throw MeasureError("trim step: two runs at different trims are needed");
  double lsb = std::log(f_after / f_before) / (trim_after - trim_before);
  if (!(lsb > 0)) throw MeasureError("the whole core's frequency does not rise with the trim");
  return lsb;
}

// The code from the bias, DAC and ring chain (chain_code, three short runs), then checked on the whole core
// with the ring's real loads and the trim corrected by the measured frequency; at most three core runs, where
// the full search takes eight or more. A code off by more than 0.1% after them fails the bench. The first core
// run, at the chain's code, stops before its REF edge: the chain's code was 11 codes off at tt and 9 at ss_cold,
// so that run only sets the correction, and when it needs none it runs again in full.
TunePoint tune_near_chain(const Setup& s, const std::string& cells, double target, int nsel) {
  TunePoint c = chain_code(s, cells, target);
  // The whole core runs within about 1% of the chain at the chain's code (0.4% at tt): room for 5%
  const double slowest = 0.95 * c.f;
  const double per_code = std::log(1.00034);  // the trim's step at mid-band, from the tuning table
  int trim = c.trim;
  double f = tune_point(s, cells, c.band, trim, slowest, nsel, false);
  bool full = false;
  // The step a code on the whole core, from the last two runs at different trims, when there are two
  double lsb = per_code;
  bool measured = false;
  for (int pass = 0; pass < 2; ++pass) {
    int refined = corrected_trim(trim, f, target, measured ? lsb : per_code);
    if (std::abs(refined - trim) <= 1) break;
    double f_before = f;
    int trim_before = trim;
    trim = refined;
    f = tune_point(s, cells, c.band, trim, slowest, nsel);
    full = true;
    lsb = trim_step_log(f_before, trim_before, f, trim);
    measured = true;
  }
  // Run the chain's code again in full when it needed no correction: the step fit reads its later edges and REF edge
  if (!full) f = tune_point(s, cells, c.band, trim, slowest, nsel);
  if (std::fabs(std::log(f / target)) > 1e-3) {
    std::ostringstream m;
    m << "band " << c.band << " trim " << trim << " runs at " << f * 1e-9 << " GHz, more than 0.1% from the target";
    throw MeasureError(m.str());
  }
  std::cout << "tune_band = " << c.band << "\n" << "tune_trim = " << trim << "\n"
            << "tune_f_ghz = " << f * 1e-9 << "\n" << "tune_lsb_pct = " << 100 * lsb << "\n"
            << "tune_lsb_measured = " << (measured ? 1 : 0) << "\n";
  TunePoint out{c.band, trim, f};
  out.lsb_log = lsb;
  out.lsb_measured = measured;
  return out;
}

// Tuning curves from the ring bench: every band at trims 0, 128 and 255, as a table for the datasheet's plot
int run_tuning_table(const Setup& s) {
  std::string cells = cells_text(s);
  std::ostringstream table;
  table << "# band trim f_ghz (blk_ring_tune, corner " << s.corner << ", schematic)\n";
  for (int band = 0; band < 16; ++band) {
    for (int trim : {0, 128, 255}) {
      std::string folder = s.dir + "/tuning_b" + std::to_string(band) + "_t" + std::to_string(trim);
      prepare_folder(s, folder, cells,
                     ".param band=" + std::to_string(band) + " trim=" + std::to_string(trim) + " imin=100u\n");
      auto r = run_ngspice(folder, s.root + "/benches/blk_ring_tune.sp", false);
      if (!r.figures.count("f_ghz")) throw MeasureError("the ring bench printed no f_ghz in " + folder);
      table << band << " " << trim << " " << r.figures["f_ghz"] << "\n";
      progress("tuning band " + std::to_string(band) + " trim " + std::to_string(trim));
    }
    table << "\n";
  }
  write_text(s.dir + "/tuning.dat", table.str());
  return 0;
}

int run_tune(const Setup& s) {
  std::string cells = cells_text(s);
  check_cells(s, cells);
  tune(s, cells);
  return 0;
}

}  // namespace sealock
