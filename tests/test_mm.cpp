// Mismatch bench tests
#include "check.hpp"
#include "mismatch.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <regex>
#include <sstream>
#include <string>

using namespace sealock;
using namespace sealock_test;

namespace {


// delvtrand values of a netlist, in order
std::vector<double> offsets_in(const std::string& text) {
  std::vector<double> out;
  std::regex value(R"(delvtrand=(\S+))");
  for (std::sregex_iterator it(text.begin(), text.end(), value), end; it != end; ++it)
    out.push_back(std::stod((*it)[1]));
  return out;
}

double sample_sigma(const std::vector<double>& v) {
  double mean = 0, squares = 0;
  for (double x : v) mean += x / v.size();
  for (double x : v) squares += (x - mean) * (x - mean);
  return std::sqrt(squares / (v.size() - 1));
}

const char* kNetlist =
    "* test cells\n"
    ".subckt sl_sampler VDD VSS CLK D Q\n"
    "Ns1 tail strobe VSS VSS nmos_lvt l=20n nfin=4\n"
    "Ns2 out_n out_p VDD VDD pmos_lvt l=20n\n"
    "+ nfin=2 m=2\n"
    "Cs1 tail VSS {cwire}\n"
    ".ends sl_sampler\n"
    ".subckt sl_other A B\n"
    "No1 A B VSS VSS nmos_lvt l=20n nfin=1\n"
    ".ends sl_other\n";

// A clock of one rising edge a period at rise + offset, 10 ps edges, sampled every 1 ps
std::vector<double> edges_wave(const std::vector<double>& time, double period, const std::vector<double>& rises,
                               double high) {
  std::vector<double> v;
  for (double t : time) {
    int k = static_cast<int>(std::floor(t / period));
    double phase = t - k * period;
    double r = k < static_cast<int>(rises.size()) ? rises[k] : rises.back();
    double x = (phase - r) / 10e-12;
    double y = (phase - r - high) / 10e-12;
    v.push_back(0.7 * (std::clamp(x, 0.0, 1.0) - std::clamp(y, 0.0, 1.0)));
  }
  return v;
}

}  // namespace

int main() {
  // Sigma from fins and multiplier
  check(near(threshold_sigma(1, 1), 10e-3, 1e-12), "one fin: 10 mV");
  check(near(threshold_sigma(4, 1), 5e-3, 1e-12), "four fins: 5 mV");
  check(near(threshold_sigma(2, 2), 5e-3, 1e-12), "two fins, m=2: 5 mV");
  check(near(threshold_sigma(32, 1), 1.7678e-3, 1e-7), "32 fins: 1.77 mV");
  check(throws([] { threshold_sigma(0, 1); }), "no fins fails");

  // Known lines get the known values: std::mt19937(1), unit normal draws -0.549746 and -1.402873
  {
    auto m = with_mismatch(kNetlist, {"sl_sampler"}, 1);
    auto values = offsets_in(m.text);
    check(m.devices == 2 && values.size() == 2, "two devices of sl_sampler offset, none elsewhere");
    check(values.size() == 2 && near(values[0], 5e-3 * -0.549746178955, 1e-8), "Ns1 (nfin=4) gets 5 mV x -0.5497");
    check(values.size() == 2 && near(values[1], 5e-3 * -1.40287270913, 1e-8), "Ns2 (nfin=2 m=2) gets 5 mV x -1.4029");
    check(m.text.find("Ns1 tail strobe VSS VSS nmos_lvt l=20n nfin=4 delvtrand=") != std::string::npos,
          "parameter appended to the device line");
    check(m.text.find("+ nfin=2 m=2 delvtrand=") != std::string::npos, "parameter on a continuation's last line");
    check(m.text.find("No1 A B VSS VSS nmos_lvt l=20n nfin=1\n") != std::string::npos, "other cells untouched");
    check(m.text.find("Cs1 tail VSS {cwire}\n") != std::string::npos, "capacitors untouched");
    check(with_mismatch(kNetlist, {"sl_sampler"}, 1).text == m.text, "same seed, same netlist");
    auto other = offsets_in(with_mismatch(kNetlist, {"sl_sampler"}, 2).text);
    check(other.size() == 2 && near(other[0], 5e-3 * -0.0225647462912, 1e-8), "seed 2 draws its own numbers");
    auto both = with_mismatch(kNetlist, {"sl_sampler", "sl_other"}, 1);
    check(both.devices == 3 && offsets_in(both.text).size() == 3, "two cells: three devices");
  }

  // Spread follows 10 mV / sqrt(nfin x m) over many devices
  {
    auto spread = [](const std::string& line) {
      std::string text = ".subckt sl_ring VDD VSS\n";
      for (int i = 0; i < 2000; ++i) text += "N" + std::to_string(i) + " " + line + "\n";
      text += ".ends sl_ring\n";
      return sample_sigma(offsets_in(with_mismatch(text, {"sl_ring"}, 7).text));
    };
    double one = spread("a b c d nmos_lvt l=20n nfin=1"), four = spread("a b c d nmos_lvt l=20n nfin=4");
    double multiplied = spread("a b c d pmos_lvt l=20n NFIN=2 M=8");
    std::cout << "  sigma over 2000 devices: " << one * 1e3 << " mV (1 fin), " << four * 1e3 << " mV (4 fins), "
              << multiplied * 1e3 << " mV (2 fins, m=8)\n";
    check(near(one, 10e-3, 0.5e-3), "one fin spreads 10 mV");
    check(near(four, 5e-3, 0.25e-3), "four fins spread 5 mV");
    check(near(multiplied, 2.5e-3, 0.125e-3), "2 fins x m=8 spread 2.5 mV");
  }

  // Netlists the rewriting cannot serve
  check(throws([] { with_mismatch(".subckt sl_ring A\nN1 a b c d nmos_lvt l=20n\n.ends\n", {"sl_ring"}, 1); }),
        "device without nfin fails");
  check(throws([] { with_mismatch(".subckt sl_ring A\nN1 a b c d nmos_lvt nfin={f}\n.ends\n", {"sl_ring"}, 1); }),
        "nfin as an expression fails");
  check(throws([] {
          with_mismatch(".subckt sl_ring A\nN1 a b c d nmos_lvt nfin=2 delvtrand=0.01\n.ends\n", {"sl_ring"}, 1);
        }),
        "device already offset fails");
  check(throws([] { with_mismatch(kNetlist, {"sl_ring"}, 1); }), "missing subcircuit fails");
  check(throws([] { with_mismatch(".subckt sl_ring A\nX1 a b inv\n.ends\n", {"sl_ring"}, 1); }),
        "instance inside a mismatch cell fails");
  check(throws([] { with_mismatch(".subckt sl_ring A\nC1 a 0 1f\n.ends\n", {"sl_ring"}, 1); }),
        "cell without transistors fails");

  // abs(mean) + 3 sigma of a known set, both signs
  {
    auto s = mean_plus_3sigma({1, 2, 3, 4, 5});
    check(near(s.mean, 3, 1e-12) && near(s.sigma, 1.5811388, 1e-6), "mean 3, sample sigma 1.581");
    check(near(s.figure, 7.7434165, 1e-6), "abs mean + 3 sigma = 7.743");
    check(near(mean_plus_3sigma({-5, -4, -3, -2, -1}).figure, 7.7434165, 1e-6), "negative mean counts by size");
    check(near(mean_plus_3sigma({2, 2}).figure, 2, 1e-12), "equal values: sigma 0");
    check(throws([] { mean_plus_3sigma({1}); }), "one seed fails");
    check(throws([] { mean_plus_3sigma({}); }), "no seed fails");
    check(throws([] { mean_plus_3sigma({1, std::nan(""), 2}); }), "a garbled seed fails");
  }

  // The worst seed of a two-sided row, in both orders
  {
    size_t index = 9;
    check(near(furthest_from({48, 53}, 50, &index), 53, 0) && index == 1, "53 beats 48, second");
    check(near(furthest_from({53, 48}, 50, &index), 53, 0) && index == 0, "53 beats 48, first");
    check(near(furthest_from({47, 52}, 50), 47, 0), "47 beats 52, first");
    check(near(furthest_from({52, 47}, 50), 47, 0), "47 beats 52, second");
    check(throws([] { furthest_from({}, 50); }), "no seed fails");
    check(throws([] { furthest_from({50, std::nan("")}, 50); }), "a garbled seed fails");
  }

  // Balance between the latest D that won and the earliest that lost
  {
    auto trial = [](double ps, int decision) {
      Trial t;
      t.data_clock = ps * 1e-12;
      t.decision = decision;
      return t;
    };
    auto b = sampler_balance({trial(1, 1), trial(4, 0), trial(2, 1), trial(3, 0)});
    check(near(b.point, 2.5e-12, 1e-18) && near(b.bracket, 1e-12, 1e-18), "balance 2.5 ps, bracket 1 ps");
    b = sampler_balance({trial(3, 0), trial(2.2, -1), trial(2, 1)});
    check(near(b.point, 2.5e-12, 1e-18), "undecided trial left out");
    b = sampler_balance({trial(-3, 1), trial(-1, 0)});
    check(near(b.point, -2e-12, 1e-18), "negative offsets keep their sign");
    check(throws([&] { sampler_balance({trial(1, 1), trial(2, 1)}); }), "D always won fails");
    check(throws([&] { sampler_balance({trial(1, 0), trial(2, 0)}); }), "D always lost fails");
    check(throws([&] { sampler_balance({trial(1, 0), trial(2, 1)}); }), "decisions out of order fail");
    bool outside = false;
    try {
      sampler_balance({trial(1, 1)});
    } catch (const OutsideRange&) {
      outside = true;
    }
    check(outside, "a one-sided search says so");
    outside = false;
    try {
      sampler_balance({trial(1, 1), trial(20, 0)}, 0.5e-12);
    } catch (const OutsideRange&) {
      outside = true;
    }
    check(outside, "a bracket wider than the limit says so");
    check(near(sampler_balance({trial(1, 1), trial(1.4, 0)}, 0.5e-12).point, 1.2e-12, 1e-18),
          "a bracket within the limit gives its midpoint");
  }

  // Trials read from waveforms: D 3 ps after CLK, then 5 ps before it; Q follows D's win
  {
    const double period = 400e-12;
    Waveforms w;
    for (double t = 0; t < 3 * period; t += 1e-12) w.time.push_back(t);
    w.columns["clock"] = edges_wave(w.time, period, {40e-12, 40e-12, 40e-12}, 200e-12);
    w.columns["data"] = edges_wave(w.time, period, {43e-12, 35e-12, 43e-12}, 200e-12);
    w.columns["strobe"] = edges_wave(w.time, period, {58e-12, 58e-12, 58e-12}, 200e-12);
    // Q: low through trial 0, high from 100 ps into trial 1, low from 100 ps into trial 2
    std::vector<double> q;
    for (double t : w.time) q.push_back(t > period + 100e-12 && t < 2 * period + 100e-12 ? 0.7 : 0.0);
    w.columns["q"] = q;
    auto trials = read_trials(w, 0.7, 0, period, 3, 30e-12, period - 50e-12);
    check(trials.size() == 3, "three trials");
    check(near(trials[0].data_clock, 3e-12, 0.01e-12) && near(trials[1].data_clock, -5e-12, 0.01e-12),
          "D minus CLK: +3 ps, then -5 ps");
    check(near(trials[0].strobe_clock, 18e-12, 0.01e-12), "strobe 18 ps after CLK");
    check(trials[0].history == 0 && trials[0].decision == 0, "trial 0: after a loss, lost");
    check(trials[1].history == 0 && trials[1].decision == 1, "trial 1: after a loss, won");
    check(trials[2].history == 1 && trials[2].decision == 0, "trial 2: after a win, lost");

    Waveforms mid = w;
    for (auto& v : mid.columns["q"]) v = 0.35;
    check(throws([&] { read_trials(mid, 0.7, 0, period, 3, 30e-12, period - 50e-12); }),
          "Q between the rails before a trial fails");
    Waveforms no_strobe = w;
    no_strobe.columns.erase("strobe");
    check(throws([&] { read_trials(no_strobe, 0.7, 0, period, 3, 30e-12, period - 50e-12); }),
          "missing strobe fails");
    Waveforms no_data = w;
    for (auto& v : no_data.columns["data"]) v = 0;
    check(throws([&] { read_trials(no_data, 0.7, 0, period, 3, 30e-12, period - 50e-12); }),
          "a trial without a D edge fails");
  }

  std::cout << passed << " passed, " << failed << " failed" << std::endl;
  return failed == 0 ? 0 : 1;
}
