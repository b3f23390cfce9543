// The blocks bench's supply-step part (C9): the chain's response in time to a supply step at the lock code, into
// the fit, then the model's +-20 mV steps while locked
#include "part_step.hpp"

#include "model.hpp"
#include "part_chain.hpp"
#include "supply_step.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>

namespace sealock {

namespace {

constexpr double kStep = 20e-3;       // V, the review's step (C9)
constexpr double kStepAt = 3e-9;      // the step's edge starts 3 ns in: the ring runs from 0.2 ns, settled by 2 ns
constexpr double kStop = 18.5e-9;     // 15 ns of response, past 8 ns, 1 / (2 pi 20 MHz): at tt the fast part is
                                      // within 0.002 of its end by 14 ns (a first run to 28 ns); the filter's pole
                                      // takes it on to DC (extend_to_dc)
constexpr double kDcFrom = 2.5e-9, kDcTo = 5e-9;  // the DC run's window, as the supply bench's
// Table points (ns after the step), each the mean over a window of max(0.3, 0.2 t), at most 2 ns
const std::vector<double> kPoints = {0.25, 0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 14};

std::string key_ns(double t_ns) {
  std::ostringstream k;
  k << t_ns;
  std::string s = k.str();
  std::replace(s.begin(), s.end(), '.', 'p');
  return s;
}

// The chain at one code from 0 to tstop, the filter in, the supply vdd + dc_offset stepped by step at kStepAt;
// its NINJ falls
std::vector<double> chain_falls(const Setup& s, const std::string& cells, const std::string& folder, int band,
                                int trim, double dc_offset, double step, double tstop, double f) {
  double vdd = header_vdd(read_text(s.header));
  double tmax = std::min(4e-12, 1.0 / (50 * f * 1.12));  // the supply bench's step a ring period, at most 4 ps
  auto params = [&](double t) {
    std::ostringstream p;
    p << ".param tstop=" << tstop << " tmax=" << t << "\n"
      << ".param ripple=0 fripple=20e6 tripple=0\n.param filt=1\n"
      << ".param supply_step=" << step << " supply_at=" << kStepAt << "\n";
    if (dc_offset != 0) p << ".param vdd=" << vdd + dc_offset << "\n";
    return p.str();
  };
  prepare_folder(s, folder, cells, params(tmax));
  // every code pin static through 1 kohm from the supply, as the logic on the same supply drives them
  std::ostringstream codes;
  auto pin = [&](const std::string& name, int level) {
    codes << "B" << name << " " << name << "_source 0 V=" << level << "*v(vdd)\nR" << name << " " << name
          << "_source " << name << " 1k\n";
  };
  for (int k = 1; k <= 15; ++k) pin("f" + std::to_string(k), band >= k ? 1 : 0);
  for (int j = 0; j < 8; ++j) pin("t" + std::to_string(j), (trim >> j) & 1);
  write_text(folder + "/codes.sp", codes.str());
  RunResult r = run_chain_deck(s, cells, folder, params, tmax, false);
  if (!r.figures.count("t_end") || r.figures["t_end"] < tstop * 0.9999)
    throw MeasureError("the supply-step run in " + folder + " ended before its stop time");
  Waveforms w = read_wrdata(folder + "/chain.txt", {"ninj", "vdd", "ckbuf", "itrim", "vbn", "vcn", "v_itrim"});
  std::vector<double> ninj = w.at("ninj");
  const auto& supply = w.at("vdd");
  for (size_t i = 0; i < ninj.size(); ++i) ninj[i] -= 0.5 * supply[i];
  return crossings(w.time, ninj, 0, Edge::falling);
}

}  // namespace

double mean_period(const std::vector<double>& falls, double t0, double t1) {
  double sum = 0;
  int count = 0;
  for (size_t i = 0; i + 1 < falls.size(); ++i)
    if (falls[i] >= t0 && falls[i + 1] <= t1) {
      sum += falls[i + 1] - falls[i];
      ++count;
    }
  if (count < 3) throw MeasureError("supply step: fewer than 3 ring periods in a window");
  return sum / count;
}

StepTable step_response(const std::vector<double>& falls, double t_step, double relative_step,
                        const std::vector<double>& points_ns) {
  double before = mean_period(falls, t_step - 1.5e-9, t_step - 0.3e-9);
  double log_step = std::log(1 + relative_step);
  StepTable table;
  table.t_ns.push_back(0);
  table.s.push_back(0);
  for (double c : points_ns) {
    double half = 0.5 * std::min(std::max(0.3, 0.2 * c), 2.0);
    double sum = 0;
    int count = 0;
    for (size_t i = 0; i + 1 < falls.size(); ++i) {
      double middle = (0.5 * (falls[i] + falls[i + 1]) - t_step) * 1e9;
      if (middle < c - half || middle > c + half) continue;
      sum += std::log(before / (falls[i + 1] - falls[i])) / log_step;
      ++count;
    }
    if (count == 0) throw MeasureError("supply step: no ring period about " + std::to_string(c) + " ns after the step");
    table.t_ns.push_back(c);
    table.s.push_back(sum / count);
  }
  return table;
}

void extend_to_dc(StepTable& table, double s_dc, double tau_ns) {
  if (table.t_ns.empty() || !(tau_ns > 0)) throw MeasureError("supply step: nothing to extend, or no filter time constant");
  double t_end = table.t_ns.back(), s_end = table.s.back();
  for (double m : {0.5, 1.0, 2.0, 3.0, 5.0}) {
    table.t_ns.push_back(t_end + m * tau_ns);
    table.s.push_back(s_dc + (s_end - s_dc) * std::exp(-m));
  }
  table.t_ns.push_back(t_end + 8 * tau_ns);
  table.s.push_back(s_dc);
}

void supply_step_blocks(const Setup& s, const std::string& cells, const CornerFit& fit) {
  double cpu = child_cpu_minutes();
  Codes code = nearest_codes(fit, kTarget);
  double f = fit_frequency(fit, code.band, code.trim);
  std::cout << "supply_step_band = " << code.band << "\n" << "supply_step_trim = " << code.trim << "\n";
  auto stepped = chain_falls(s, cells, s.dir + "/supply_step_p20", code.band, code.trim, 0, kStep, kStop, f);
  auto dc = chain_falls(s, cells, s.dir + "/supply_step_dc", code.band, code.trim, kStep, 0, kDcTo, f);
  double relative = kStep / fit.vdd;
  StepTable table = step_response(stepped, kStepAt, relative, kPoints);

  // S at DC: the run at VDD + 20 mV from its own operating point against the stepped run before its step
  double s_dc = std::log(mean_period(stepped, kStepAt - 1.5e-9, kStepAt - 0.3e-9) / mean_period(dc, kDcFrom, kDcTo)) /
                std::log(1 + relative);
  FilterValues filter = filter_values(cells, read_text(s.header));
  double tau_ns = filter.r * filter.c * 1e9;
  for (size_t i = 1; i < table.t_ns.size(); ++i)
    std::cout << "supply_step_s_t" << key_ns(table.t_ns[i]) << " = " << table.s[i] << "\n";
  std::cout << "supply_step_s_dc = " << s_dc << "\n" << "supply_step_tau_ns = " << tau_ns << "\n";
  extend_to_dc(table, s_dc, tau_ns);

  CornerFit stepped_fit = fit;
  stepped_fit.s_step_t_ns = table.t_ns;
  stepped_fit.s_step = table.s;
  write_fit(s.dir + "/fit_supply_step.txt", stepped_fit);
  std::cout << "cpu_min_supply_step = " << child_cpu_minutes() - cpu << "\n";
  std::cout << "figures below from the loop model on the fit with the supply-step response above, " << s.dir
            << "/fit_supply_step.txt\n";
  model_supply_steps(stepped_fit, std::cout);
}

}  // namespace sealock
