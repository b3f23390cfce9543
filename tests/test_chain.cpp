// Tests of the oscillator chain's measurements
#include "check.hpp"
#include "part_chain.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

using namespace sealock;
using namespace sealock_test;

namespace {


// Edges of a clock whose frequency is f0 (1 + depth sin(w (t - t_zero) + phase)), by integrating its phase
std::vector<double> modulated_edges(double f0, double depth, double f_mod, double t_zero, double phase, double t_end) {
  std::vector<double> edges;
  double cycles = 0, t = 0;
  const double step = 0.05e-12;
  double w = 2 * M_PI * f_mod;
  while (t < t_end) {
    double f = f0 * (1 + depth * std::sin(w * (t + 0.5 * step - t_zero) + phase));
    double next = cycles + f * step;
    if (std::floor(next) > std::floor(cycles)) edges.push_back(t + step * (std::floor(next) - cycles) / (next - cycles));
    cycles = next;
    t += step;
  }
  return edges;
}

}  // namespace

int main() {
  // Period of a clean 250 ps clock, and with edges outside the window
  {
    std::vector<double> edges;
    for (int k = 0; k < 40; ++k) edges.push_back(1e-9 + k * 250e-12 + (k % 2 ? 0.1e-12 : -0.1e-12));
    check(near(fit_period(edges, 0, 20e-9), 250e-12, 0.01e-12), "period of a 250 ps clock");
    check(near(fit_period(edges, 3e-9, 6e-9), 250e-12, 0.02e-12), "period inside a window");
    check(throws([&] { fit_period(edges, 3e-9, 3.9e-9); }), "a window with too few edges fails");
    check(throws([&] { fit_period({}, 0, 1e-9); }), "no edges fail");
  }

  // Kick: the edges after a step at 5 ns come 1.5 ps late, or 0.8 ps early, at a new period; edges inside the
  // skipped settling are ignored
  for (double kick : {1.5e-12, -0.8e-12}) {
    std::vector<double> edges;
    const double before = 250e-12, after = 249.9e-12, step = 5e-9;
    int k_step = static_cast<int>(std::ceil(step / before));
    for (int k = 0; k < k_step; ++k) edges.push_back(k * before);
    for (int k = k_step; k < k_step + 40; ++k) {
      double e = k_step * before + kick + (k - k_step) * after;
      if (k < k_step + 3) e += 4e-12;
      edges.push_back(e);
    }
    double measured = phase_kick(edges, 2e-9, step, 1e-9, 14e-9);
    check(near(measured, kick, 0.01e-12), "kick of " + std::to_string(kick * 1e12) + " ps with its sign");
  }
  {
    std::vector<double> edges;
    for (int k = 0; k < 40; ++k) edges.push_back(k * 250e-12);
    check(throws([&] { phase_kick(edges, 2e-9, 20e-9, 1e-9, 30e-9); }), "a kick with no edge after the step fails");
    check(throws([&] { phase_kick(edges, 2e-9, 5e-9, 1e-9, 6.5e-9); }), "a kick with too few settled edges fails");
  }

  // Frequency modulation of a 4 GHz clock at 20 MHz: in phase, opposite, and a quarter period ahead
  {
    const double f0 = 4e9, fm = 20e6, depth = 0.002;
    auto rising = modulated_edges(f0, depth, fm, 0, 0, 80e-9);
    Modulation m = fit_modulation(rising, 5e-9, 78e-9, fm, 0);
    check(near(m.f0, f0, f0 * 2e-5), "modulation centre frequency");
    check(near(m.in_phase, depth, depth * 0.02) && near(m.quadrature, 0, depth * 0.02), "modulation in phase");
    auto falling = modulated_edges(f0, depth / 2, fm, 0, M_PI, 80e-9);
    Modulation n = fit_modulation(falling, 5e-9, 78e-9, fm, 0);
    check(near(n.in_phase, -depth / 2, depth * 0.02), "modulation in opposite phase is negative");
    auto ahead = modulated_edges(f0, depth, fm, 0, M_PI / 2, 80e-9);
    Modulation q = fit_modulation(ahead, 5e-9, 78e-9, fm, 0);
    check(near(q.quadrature, depth, depth * 0.02) && near(q.in_phase, 0, depth * 0.02), "modulation a quarter ahead");
    check(throws([&] { fit_modulation(rising, 5e-9, 30e-9, fm, 0); }), "less than a ripple period fails");
  }

  // The table's order: every other band backwards, so each step moves the band or the trim, and the waits
  {
    auto w = table_order(3, 2);
    bool order = w.size() == 6 && w[0].band == 0 && w[0].trim == 0 && w[1].band == 0 && w[1].trim == 1 &&
                 w[2].band == 1 && w[2].trim == 1 && w[3].band == 1 && w[3].trim == 0 && w[4].band == 2 &&
                 w[4].trim == 0 && w[5].band == 2 && w[5].trim == 1;
    check(order, "bands 0, 1, 2 at trims 0 then 255, 255 then 0, 0 then 255");
    bool waits = w.size() == 6 && near(w[0].settle, 2.5e-9, 1e-15) && near(w[1].settle, 2e-9, 1e-15) &&
                 near(w[2].settle, 2e-9, 1e-15) && near(w[3].settle, 2e-9, 1e-15) && near(w[5].settle, 2e-9, 1e-15);
    check(waits, "2.5 ns first, 2 ns after every step");
    auto five = table_order(4, 5);
    bool one_at_a_time = five.size() == 20;
    std::vector<int> seen(20, 0);
    for (size_t i = 0; i < five.size(); ++i) {
      ++seen.at(five[i].band * 5 + five[i].trim);
      if (i == 0) continue;
      bool band = five[i].band != five[i - 1].band, trim = five[i].trim != five[i - 1].trim;
      one_at_a_time = one_at_a_time && band != trim && near(five[i].settle, 2e-9, 1e-15);
    }
    check(one_at_a_time && std::count(seen.begin(), seen.end(), 1) == 20,
          "every window once, each step the band or the trim alone");
    auto single = table_order(3, 1);
    check(single.size() == 3 && single[1].band == 1 && single[2].band == 2 && single[2].trim == 0,
          "one trim: band steps alone");
    check(throws([] { table_order(0, 2); }) && throws([] { table_order(2, 0); }), "no band or no trim fails");
  }

  // Overlap, the least of all pairs, wherever it sits
  {
    std::vector<double> bottom = {2.0, 2.14, 2.29}, top = {2.18, 2.3129, 2.5};
    double a = least_overlap_pct(bottom, top);
    std::vector<double> bottom2 = {2.0, 2.16, 2.29}, top2 = {2.1816, 2.36, 2.5};
    double b = least_overlap_pct(bottom2, top2);
    check(near(a, 1.0, 1e-9), "least overlap 1.0% at the second pair");
    check(near(b, 1.0, 1e-9), "least overlap 1.0% at the first pair");
    std::vector<double> gap = {2.0, 2.2}, gap_top = {2.1, 2.3};
    check(least_overlap_pct(gap, gap_top) < 0, "a gap is a negative overlap");
    check(throws([&] { least_overlap_pct({2.0}, {2.1}); }), "one band has no overlap");
    check(throws([&] { least_overlap_pct({2.0, 2.1}, {2.1}); }), "rows of unequal length fail");
  }

  // Codes needed: 218 for g at 0.9 alone, about 370 for g from 0.6 to 1
  {
    check(near(codes_needed(0.9, 0.9), 218.5, 0.2), "codes needed at g 0.9");
    check(near(codes_needed(0.6, 1.0), 373.0, 0.5), "codes needed for g 0.6 to 1");
    check(throws([&] { codes_needed(1.0, 0.6); }), "g_min above g_max fails");
    check(throws([&] { codes_needed(0, 0.6); }), "g_min of zero fails");
  }

  // Code for a target: the band whose trim lies farther from a rail, log-linear between trims
  {
    std::vector<int> trims = {0, 128, 255};
    std::vector<std::vector<double>> f = {{3.80e9, 3.99e9, 4.18e9}, {3.98e9, 4.18e9, 4.38e9}};
    TableCode c = table_code(trims, f, 4.0e9);
    check(c.band == 0 && c.trim >= 128 && c.trim < 140, "target near the middle of the lower band");
    std::vector<std::vector<double>> g = {{3.98e9, 4.18e9, 4.38e9}, {3.80e9, 3.99e9, 4.18e9}};
    TableCode d = table_code(trims, g, 4.0e9);
    check(d.band == 1 && d.trim == c.trim, "the same choice with the bands listed the other way");
    check(throws([&] { table_code(trims, f, 5e9); }), "a target outside every band fails");
    check(throws([&] { table_code(trims, {{3.8e9, 4.0e9}}, 3.9e9); }), "a short row fails");
  }

  // Clock loads copied from a cell: only the devices on the port, channels on their own rails
  {
    std::string cells = ".subckt sl_x VDD VSS CK D Q\nNa q CK VDD VDD pmos_lvt l=20n nfin=2\n"
                        "Nb q D m VSS nmos_lvt l=20n nfin=3\nNc m CK VSS VSS nmos_lvt l=20n nfin=3\n.ends sl_x\n"
                        ".subckt sl_y VDD VSS CK\nNd o CK VSS VSS nmos_lvt l=20n nfin=9\n.ends sl_y\n";
    std::string loads = gate_loads(cells, "sl_x", "CK", "ckdiv");
    check(loads.find("sl_x_load ckdiv vdd vdd pmos_lvt l=20n nfin=2\n") != std::string::npos &&
              loads.find("sl_x_load ckdiv 0 0 nmos_lvt l=20n nfin=3\n") != std::string::npos &&
              loads.find("nfin=6") == std::string::npos && loads.find("nfin=9") == std::string::npos,
          "clock loads copied from their own cell");
    std::string two = ".subckt sl_x VDD VSS CK\nNa q CK VSS VSS nmos_lvt l=20n nfin=2\n"
                      "Nb r CK VSS VSS nmos_lvt l=20n nfin=3\n.ends sl_x\n";
    std::string summed = gate_loads(two, "sl_x", "CK", "ck");
    check(summed.find("nmos_lvt l=20n nfin=5\n") != std::string::npos && summed.find(" 0 4e-16\n") != std::string::npos,
          "fins of one kind summed, 0.2 fF a device on the output");
    check(throws([&] { gate_loads(".subckt sl_x VDD VSS CK\nNa q CK VSS VSS nmos_lvt l=20n m=2\n.ends\n", "sl_x", "CK", "ck"); }),
          "an unexpected parameter fails");
    check(throws([&] { gate_loads(cells, "sl_z", "CK", "ckdiv"); }), "a missing cell fails");
    check(throws([&] { gate_loads(cells, "sl_x", "CLK", "ckdiv"); }), "a port with no device fails");
  }

  // The injector with EN low: its two switches on NINJ held off, NINJ's capacitor, its VCN gates summed
  {
    std::string inj = ".subckt sl_inj VDD VSS REF EN VCN NINJ REFB\n"
                      "Na ref_n REF VDD VDD pmos_lvt l=20n nfin=2\n"
                      "Nu2 NINJ up_gate up_source VDD pmos_lvt l=20n nfin=4\n"
                      "Nd1 NINJ down_gate down_sink VSS nmos_slvt l=20n nfin=4\n"
                      "Nd2 down_sink VCN VSS VSS nmos_lvt l=20n nfin=48\n"
                      "Nm3 mirror VCN VSS VSS nmos_lvt l=20n nfin=8\n"
                      "CNINJ NINJ VSS {cwire}\n.ends sl_inj\n";
    std::string load = injector_load(inj);
    check(load.find(" ninj vdd vdd vdd pmos_lvt l=20n nfin=4\n") != std::string::npos &&
              load.find(" ninj 0 0 0 nmos_slvt l=20n nfin=4\n") != std::string::npos,
          "switches on NINJ held off, far side on their bulk's rail");
    check(load.find(" ninj 0 {cwire}\n") != std::string::npos, "NINJ's capacitor copied");
    check(load.find("sl_inj_load vcn 0 0 nmos_lvt l=20n nfin=56\n") != std::string::npos &&
              load.find("ref_n") == std::string::npos && load.find("nfin=2\n") == std::string::npos,
          "VCN's gates summed, nothing else of the cell");
    check(throws([] { injector_load(".subckt sl_x VDD VSS NINJ\n.ends\n"); }), "a missing injector fails");
    check(throws([] { injector_load(".subckt sl_inj VDD VSS VCN NINJ\nNa q VCN VSS VSS nmos_lvt l=20n nfin=2\n.ends\n"); }),
          "an injector with no switch on NINJ fails");
    check(throws([] {
            injector_load(".subckt sl_inj VDD VSS VCN NINJ\nNa NINJ g VSS VSS nmos_lvt l=20n nfin=2\n"
                          "Nb q NINJ VSS VSS nmos_lvt l=20n nfin=2\n.ends\n");
          }),
          "a gate on NINJ fails");
  }

  // Supply sensitivity at DC from frequencies at the supply 1% up and 1% down
  {
    double f = 4e9, s_true = -0.5;
    double up = f * std::pow(1.01, s_true), down = f * std::pow(0.99, s_true);
    check(near(sensitivity_from_pair(up, down, 0.01), -0.5, 1e-9), "S at DC of -0.5 from the pair, with its sign");
    check(near(sensitivity_from_pair(down, up, 0.01), 0.5, 1e-9), "the pair swapped gives +0.5");
    check(throws([] { sensitivity_from_pair(0, 4e9, 0.01); }), "a run with no frequency fails");
    check(throws([] { sensitivity_from_pair(4e9, 4e9, 0); }), "a zero step fails");
  }

  // S at 1 MHz between DC and 20 MHz through the filter's one pole: a chain whose S is s_high above the pole and
  // s_dc below it, sampled at 20 MHz, gives back s_high + (s_dc - s_high) / (1 + j f / pole) at 1 MHz
  {
    const double pole = 1e6;
    auto model = [&](double s_dc, std::complex<double> s_high, double f) {
      return s_high + (s_dc - s_high) / std::complex<double>(1.0, f / pole);
    };
    std::complex<double> s_high(-0.1, 0.05);
    double s_dc = 0.4;
    auto at20 = model(s_dc, s_high, 20e6);
    auto got = sensitivity_between(s_dc, at20, 20e6, pole, 1e6);
    auto expected = model(s_dc, s_high, 1e6);
    check(std::abs(got - expected) < 1e-12, "S at 1 MHz from DC, 20 MHz and the pole");
    check(near(got.real(), 0.125, 1e-12) && near(got.imag(), -0.225, 1e-12),
          "S at the pole: s_high plus half of the step, 45 degrees late (0.125 - 0.225 j)");
    check(near(std::abs(sensitivity_between(s_dc, at20, 20e6, pole, 1e-3) - s_dc), 0, 1e-6), "S near DC is s_dc");
    auto flat = sensitivity_between(-0.3, std::complex<double>(-0.3, 0), 20e6, pole, 1e6);
    check(near(flat.real(), -0.3, 1e-12) && near(flat.imag(), 0, 1e-12), "a flat S stays flat");
    check(throws([&] { sensitivity_between(s_dc, at20, 20e6, 0, 1e6); }), "a pole of zero fails");
  }

  // SPICE numbers and the filter's pole from the netlist and the corner header
  {
    check(near(spice_number("16k"), 16e3, 1e-9) && near(spice_number("9.55p"), 9.55e-12, 1e-24) &&
              near(spice_number("1meg"), 1e6, 1e-6) && near(spice_number("0.45P"), 0.45e-12, 1e-24),
          "SPICE numbers with suffixes");
    check(throws([] { spice_number("16q"); }), "an unknown suffix fails");
    check(throws([] { spice_number("k16"); }), "a word fails");
    std::string header = "* tt\n.temp 27\n.param vdd=0.7\n.param rscale=1.15\n.param cscale=0.85\n";
    std::string cells = ".subckt sl_fsdac VDD VSS ITRIM FILT VCP VCN\nRfn dn VCN {16k*rscale}\nCcn VCN bn {9.55p*cscale}\n"
                        "Ccn_split VCN bns {0.45p*cscale}\n.ends sl_fsdac\n";
    FilterValues v = filter_values(cells, header);
    check(near(v.r, 18.4e3, 1e-6) && near(v.c, 8.5e-12, 1e-20) && near(v.kelvin, 300.15, 1e-9),
          "the filter's R and C scaled by the corner, and its temperature");
    check(near(filter_pole_hz(cells, header), 1 / (2 * M_PI * 18.4e3 * 8.5e-12), 1e-6), "the filter's pole");
    std::string no_split = ".subckt sl_fsdac VDD VSS\nRfn dn VCN {16k*rscale}\nCcn VCN bn {9.55p*cscale}\n.ends\n";
    check(throws([&] { filter_pole_hz(no_split, header); }), "a missing capacitor fails");
    check(throws([&] { filter_pole_hz(cells, "* tt\n.temp 27\n.param rscale=1.15\n"); }), "a missing scale fails");
    std::string garbled = ".subckt sl_fsdac VDD VSS\nRfn dn VCN 16k*rscale\nCcn VCN bn {9.55p*cscale}\n"
                          "Ccn_split VCN bns {0.45p*cscale}\n.ends\n";
    check(throws([&] { filter_pole_hz(garbled, header); }), "a value without braces fails");
    check(throws([&] { filter_values(cells, ".param rscale=1.15\n.param cscale=0.85\n"); }), "a header with no .temp fails");
  }

  std::cout << passed << " passed, " << failed << " failed" << std::endl;
  return failed == 0 ? 0 : 1;
}
