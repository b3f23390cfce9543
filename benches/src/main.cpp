// sealock bench driver
#include "measure.hpp"
#include "spice.hpp"

#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <set>
#include <regex>
#include <sstream>

using namespace sealock;

namespace {

const std::vector<std::string> kCells = {"sl_bias", "sl_trimdac", "sl_fsdac", "sl_ring",
                                         "sl_inj",  "sl_div",     "sl_sampler", "sl_retain"};
const char* kKitNetlist = "/asap7/netlist/asap7sc7p5t_28_R.sp";

constexpr double kRefPeriod = 4e-9;
constexpr int kNsel = 16;
constexpr double kTarget = 4.0e9;

struct Setup {
  std::string root, dir, corner, header, netlist, pdk_root;
  std::set<std::string> stand_ins;
};

void progress(const std::string& text) { std::cerr << "sealock-bench: " << text << std::endl; }

void make_dirs(const std::string& path) {
  std::string partial;
  std::istringstream parts(path);
  std::string piece;
  if (!path.empty() && path[0] == '/') partial = "/";
  while (std::getline(parts, piece, '/')) {
    if (piece.empty()) continue;
    partial += piece + "/";
    mkdir(partial.c_str(), 0755);
  }
}

double child_cpu_minutes() {
  rusage usage{};
  getrusage(RUSAGE_CHILDREN, &usage);
  double s = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
  return s / 60.0;
}

// Cells under test: the sign-off netlist, or analog/ with stand-ins from benches/behavioural/
std::string cells_text(const Setup& s) {
  std::string text;
  if (!s.netlist.empty() && s.stand_ins.empty()) {
    text = read_text(s.netlist);
  } else {
    for (const auto& cell : kCells) {
      std::string name = cell.substr(3);
      bool stand_in = s.stand_ins.count(name) > 0;
      text += read_text(s.root + (stand_in ? "/benches/behavioural/" : "/analog/") + cell + ".sp") + "\n";
    }
  }
  return text;
}

void check_cells(const Setup& s, const std::string& text) {
  auto cells = scan_cells(text);
  bool bad = false;
  for (const auto& cell : kCells) {
    auto it = cells.find(cell);
    bool stand_in = s.stand_ins.count(cell.substr(3)) > 0;
    if (it == cells.end()) {
      std::cout << "missing cell " << cell << "\n";
      bad = true;
      continue;
    }
    std::cout << "transistors_" << cell << " = " << it->second.transistors << "\n";
    if (stand_in) {
      std::cout << "stand-in " << cell << ": behavioural, not a sign-off figure\n";
      continue;
    }
    if (it->second.transistors == 0) {
      std::cout << "cell " << cell << " has no transistors\n";
      bad = true;
    }
    for (const auto& element : it->second.foreign) {
      std::cout << "cell " << cell << " holds a behavioural element: " << element << "\n";
      bad = true;
    }
  }
  if (bad) throw MeasureError("the netlist is not the eight transistor cells");
}

// Write what every deck of a run folder includes
void prepare_folder(const Setup& s, const std::string& folder, const std::string& cells, const std::string& params) {
  make_dirs(folder);
  write_text(folder + "/.spiceinit",
             "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi " + s.pdk_root +
                 "/asap7/models/osdi/bsimcmg.osdi\n");
  write_text(folder + "/corner.sp", read_text(s.header));
  write_text(folder + "/kit.sp", kit_cell(s.pdk_root + kKitNetlist, "INVx2_ASAP7_75t_R") +
                                     kit_cell(s.pdk_root + kKitNetlist, "INVx1_ASAP7_75t_R"));
  write_text(folder + "/cells.sp", cells + "\n" + read_text(s.root + "/analog/sl_core.sp"));
  write_text(folder + "/params.sp", params);
}

// The divider and retain gate hold dynamic nodes with no DC path, which leave the operating point ill-posed:
// hold every internal net of theirs at 0 V while it is solved (.ic, released at the first time point)
std::string dynamic_preset(const std::string& cells) {
  const std::map<std::string, std::string> instances = {{"sl_div", "xcore.xdiv"}, {"sl_retain", "xcore.xretain"}};
  std::string out = "* internal nets of the dynamic cells, held for the operating point only\n";
  std::istringstream in(cells);
  std::string line, current;
  std::set<std::string> ports, nets;
  auto flush = [&] {
    for (const auto& n : nets)
      if (!ports.count(n)) out += ".ic v(" + instances.at(current) + "." + n + ")=0\n";
    nets.clear();
    ports.clear();
  };
  while (std::getline(in, line)) {
    std::istringstream f(line);
    std::string first;
    f >> first;
    std::string lower = first;
    for (auto& ch : lower) ch = static_cast<char>(std::tolower(ch));
    if (lower == ".subckt") {
      f >> current;
      if (!instances.count(current)) { current.clear(); continue; }
      std::string port;
      while (f >> port) ports.insert(port);
      continue;
    }
    if (current.empty()) continue;
    if (lower.rfind(".ends", 0) == 0) { flush(); current.clear(); continue; }
    char kind = first.empty() ? ' ' : static_cast<char>(std::tolower(first[0]));
    std::vector<std::string> fields;
    std::string field;
    while (f >> field) fields.push_back(field);
    size_t count = kind == 'n' || kind == 'm' ? 4 : (kind == 'c' || kind == 'r') ? 2 : 0;
    for (size_t i = 0; i < count && i < fields.size(); ++i) {
      std::string n = fields[i];
      std::string lowered = n;
      for (auto& ch : lowered) ch = static_cast<char>(std::tolower(ch));
      if (lowered != "0" && lowered != "vdd" && lowered != "vss") nets.insert(n);
    }
  }
  return out;
}

struct TunePoint {
  int band, trim;
  double f;
};

double tune_point(const Setup& s, const std::string& cells, int band, int trim, double f_guess) {
  std::string folder = s.dir + "/tune_b" + std::to_string(band) + "_t" + std::to_string(trim);
  double tstop = 30.0 / (0.8 * f_guess) + 0.5e-9;
  double tmax = 1.0 / (100.0 * 6e9);
  std::ostringstream p;
  p << ".param band=" << band << " trim=" << trim << " nsel=" << kNsel << "\n"
    << ".param tstop=" << tstop << " tmax=" << tmax << "\n";
  prepare_folder(s, folder, cells, p.str());
  write_text(folder + "/start.sp", dynamic_preset(cells));
  auto r = run_ngspice(folder, s.root + "/benches/loop_tune.sp");
  if (!r.figures.count("t_end") || r.figures["t_end"] < tstop * 0.9999)
    throw MeasureError("a tuning run ended before its stop time");
  auto it = r.figures.find("f_ghz");
  if (it == r.figures.end()) throw MeasureError("tuning run printed no f_ghz");
  double f = it->second * 1e9;
  std::ostringstream line;
  line << "tune band " << band << " trim " << trim << ": " << it->second << " GHz";
  progress(line.str());
  return f;
}

// Find band and trim for the target: bisect the bands at mid trim, take the neighbour whose trim code lands
// nearer mid-range, then interpolate the trim in log frequency between its rails and correct once
TunePoint tune(const Setup& s, const std::string& cells) {
  int lo = 0, hi = 15;
  std::map<int, double> mid;
  auto guess = [](int band) { return 2.0e9 * std::pow(1.07, band); };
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

// REF as a PWL: 50% duty, 15 ps edges, first rise at 1 ns, every edge from step_cycle on delayed by step
std::string ref_source(double vdd, int cycles, int step_cycle, double step) {
  std::ostringstream w;
  w << "Vrefsrc refsrc 0 PWL(0 0";
  const double edge = 15e-12;
  for (int k = 0; k < cycles; ++k) {
    double t = 1e-9 + k * kRefPeriod + (k >= step_cycle ? step : 0.0);
    w << "\n+ " << t << " 0 " << t + edge << " " << vdd << " " << t + kRefPeriod / 2 << " " << vdd << " "
      << t + kRefPeriod / 2 + edge << " 0";
  }
  w << ")\n";
  return w.str();
}

double header_vdd(const std::string& header) {
  std::istringstream in(header);
  std::string line;
  while (std::getline(in, line))
    if (line.rfind(".param vdd=", 0) == 0) return std::stod(line.substr(11));
  throw MeasureError("the corner header sets no vdd");
}

// The logic's bridges and d_cosim instance, in the port order of the shim's generated outputs.h;
// the divider stand-in's counter rides along when asked
std::string logic_deck(const std::string& outputs_h, bool stand_in_div, const std::map<std::string, int>& preset) {
  std::map<std::string, std::vector<std::string>> ports;
  ports["codes"] = {};
  for (int k = 15; k >= 1; --k) ports["codes"].push_back("f" + std::to_string(k));
  for (int k = 7; k >= 0; --k) ports["codes"].push_back("t" + std::to_string(k));
  for (int k = 4; k >= 0; --k) ports["codes"].push_back("n" + std::to_string(k));
  ports["controls"] = {"bias_en", "ring_rst", "pause", "retain", "inj_en", "sync", "locked", "lol", "fail"};
  if (stand_in_div) ports["controls"].push_back("div_out");

  std::vector<std::string> order;
  std::istringstream in(read_text(outputs_h));
  std::string line;
  std::regex port(R"(VL_DATA\(\d*,(\w+),(\d+),(\d+)\))");
  while (std::getline(in, line)) {
    std::smatch m;
    if (!std::regex_search(line, m, port)) continue;
    auto it = ports.find(m[1]);
    if (it == ports.end() || std::stoi(m[2]) + 1 != static_cast<int>(it->second.size()))
      throw MeasureError("unexpected co-simulation port in " + outputs_h + ": " + line);
    for (const auto& o : it->second) order.push_back(o);
  }
  if (order.size() != ports["codes"].size() + ports["controls"].size())
    throw MeasureError("co-simulation ports missing in " + outputs_h);

  std::string ins = "ref early div", d_ins = "d_ref d_early d_div", d_outs, a_outs;
  for (const auto& o : order) {
    d_outs += " d_" + o;
    a_outs += o == "div_out" ? " sl_div_out" : " a_" + o;
  }
  std::ostringstream w;
  if (stand_in_div) {
    w << ".global sl_div_ck sl_div_refb sl_div_out\n";
    ins += " sl_div_ck sl_div_refb";
    d_ins += " d_div_ck d_div_refb";
  }
  // Pins hold the preset for the operating point, then follow the logic through 1 kohm
  w << "* pins: preset at the operating point, then the logic through 1 kohm\n";
  for (const auto& o : order) {
    if (o == "div_out") continue;
    auto it = preset.find(o);
    if (it == preset.end()) throw MeasureError("no preset for logic output " + o);
    bool flag = o == "locked" || o == "lol" || o == "fail";
    w << "B" << o << " drive_" << o << " 0 V = time < 100p ? " << (it->second ? "vdd" : "0") << " : V(a_" << o << ")\n"
      << "R" << o << " drive_" << o << " " << (flag ? "flag_" + o : o) << " " << (flag ? "1meg" : "1k") << "\n";
  }
  w << "aadc [" << ins << "] [" << d_ins << "] adc_in\n"
    << ".model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13\n"
    << "actrl [" << d_ins << "] [" << d_outs.substr(1) << "] ctrl\n"
    << ".model ctrl d_cosim simulation=\"./sl_ctrl_cosim.so\" delay=1e-12\n"
    << "adac [" << d_outs.substr(1) << "] [" << a_outs.substr(1) << "] dac_out\n"
    << ".model dac_out dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p\n";
  return w.str();
}

void compile_logic(const Setup& s, const std::string& folder, const TunePoint& tp) {
  make_dirs(folder);
  write_text(folder + "/sl_ctrl.sv", read_text(s.root + "/rtl/sl_ctrl.sv"));
  write_text(folder + "/sl_ctrl_cosim.v", read_text(s.root + "/benches/cosim/sl_ctrl_cosim.v"));
  std::string command = "cd '" + folder + "' && ngspice vlnggen -- --timing --top-module sl_ctrl_cosim -Wno-fatal" +
                        " -GNSEL=" + std::to_string(kNsel) + " -GBAND=" + std::to_string(tp.band) +
                        " -GTRIM=" + std::to_string(tp.trim) +
                        (s.stand_ins.count("div") ? " +define+STAND_IN_DIV" : "") +
                        " sl_ctrl_cosim.v sl_ctrl.sv > vlnggen.log 2>&1";
  progress("building sl_ctrl for d_cosim");
  int status = std::system(command.c_str());
  if (status != 0 || access((folder + "/sl_ctrl_cosim.so").c_str(), R_OK) != 0)
    throw MeasureError("vlnggen failed, see " + folder + "/vlnggen.log");
}

struct LoopFigures {
  bool locked = false;
  double dj_ps = 0, spe_ps = 0, duty = 0, power_mw = 0, pull_ps = 0;
};

int run_loop(const Setup& s) {
  std::string cells = cells_text(s);
  check_cells(s, cells);
  double cpu_start = child_cpu_minutes();

  TunePoint tp = tune(s, cells);
  double vdd = header_vdd(read_text(s.header));

  std::string folder = s.dir + "/loop";
  const int cycles = 48, step_cycle = 12;
  const double f_ring = kTarget;
  std::ostringstream p;
  double tstop = 1e-9 + cycles * kRefPeriod;
  p << ".param tstop=" << tstop << " tmax=" << 1.0 / (200.0 * f_ring) << "\n";
  prepare_folder(s, folder, cells, p.str());
  write_text(folder + "/start.sp", dynamic_preset(cells));
  write_text(folder + "/ref.sp", ref_source(vdd, cycles + 1, step_cycle, 20e-12));
  compile_logic(s, folder, tp);
  // The operating point is solved with the ring and divider in reset; the logic releases them at 100 ps
  std::map<std::string, int> preset = {{"bias_en", 1}, {"ring_rst", 1}, {"pause", 1}, {"retain", 1},
                                       {"inj_en", 1},  {"sync", 0},     {"locked", 0}, {"lol", 0}, {"fail", 0}};
  for (int k = 1; k <= 15; ++k) preset["f" + std::to_string(k)] = tp.band >= k;
  for (int k = 0; k < 8; ++k) preset["t" + std::to_string(k)] = (tp.trim >> k) & 1;
  for (int k = 0; k < 5; ++k) preset["n" + std::to_string(k)] = (kNsel >> k) & 1;
  write_text(folder + "/logic.sp",
             logic_deck(folder + "/sl_ctrl_cosim_obj_dir/outputs.h", s.stand_ins.count("div") > 0, preset));

  progress("closed loop, " + std::to_string(cycles) + " REF cycles");
  double cpu_loop = child_cpu_minutes();
  auto loop_run = run_ngspice(folder, s.root + "/benches/loop.sp");
  cpu_loop = child_cpu_minutes() - cpu_loop;
  if (!loop_run.figures.count("t_end") || loop_run.figures["t_end"] < tstop * 0.9999)
    throw MeasureError("the loop run ended before its stop time");

  std::vector<std::string> names = {"ref", "strobe", "div", "early", "ckout", "ninj", "ckdiv", "idd",
                                    "t0", "t1", "t2", "t3", "t4", "t5", "t6", "t7", "replica"};
  Waveforms w = read_wrdata(folder + "/loop.txt", names);
  double half = vdd / 2;
  auto refb = crossings(w.time, w.at("strobe"), half, Edge::rising);
  auto ref_fall = crossings(w.time, w.at("ref"), half, Edge::falling);
  auto div = crossings(w.time, w.at("div"), half, Edge::rising);
  auto ck_rise = crossings(w.time, w.at("ckout"), half, Edge::rising);
  auto ck_fall = crossings(w.time, w.at("ckout"), half, Edge::falling);

  // Settled periods: the last 16 REF periods
  const int settled = 16;
  if (refb.size() < static_cast<size_t>(settled + 2)) throw MeasureError("too few REFB edges");
  std::vector<double> windows;
  for (size_t k = refb.size() - settled - 1; k < refb.size(); ++k) windows.push_back(refb[k] - kRefPeriod / 2);

  // Per-cycle trim code and decisions at REF's falling edges
  std::vector<int> decisions;
  std::ostringstream trace;
  for (double t : ref_fall) {
    if (t < 1e-9) continue;
    int code = 0;
    for (int b = 0; b < 8; ++b)
      if (sample(w.time, w.at("t" + std::to_string(b)), t) > half) code |= 1 << b;
    int early = sample(w.time, w.at("early"), t - 10e-12) > half ? 1 : 0;
    if (t >= windows.front()) decisions.push_back(early);

    // DIV against the sampler's strobe in this cycle, when both are there
    auto strobe = std::upper_bound(refb.begin(), refb.end(), t);
    double phase_ps = std::nan("");
    if (strobe != refb.begin()) {
      double c = *(strobe - 1);
      auto d = std::lower_bound(div.begin(), div.end(), c - kRefPeriod / 2);
      if (d != div.end() && *d < c + kRefPeriod / 2) phase_ps = (*d - c) * 1e12;
    }
    trace << t * 1e9 << " " << code << " " << early << " " << phase_ps << "\n";
  }
  write_text(folder + "/trace.txt", trace.str());

  // DIV against REFB at the sampler: the sampler's clock path cancels the divider's output flop and CKDIV buffer
  std::vector<double> div_windows = windows;
  PhaseStats phase = phase_error(refb, div, div_windows);
  LoopFigures f;
  f.locked = locked(phase, decisions, 10e-12, settled);
  // Alignment: the injection instant (the injector's replica stage falling, where its pull turns from up to
  // down) and the pull, against NINJ's free-running edge extrapolated from the two falling edges before it
  auto ninj_fall = crossings(w.time, w.at("ninj"), half, Edge::falling);
  auto instant = crossings(w.time, w.at("replica"), half, Edge::falling);
  double theta_sum = 0, pull_sum = 0;
  int aligned = 0;
  for (double t : instant) {
    if (t < windows.front() || t >= windows.back()) continue;
    auto after = std::lower_bound(ninj_fall.begin(), ninj_fall.end(), t - kRefPeriod / (4.0 * kNsel));
    if (after == ninj_fall.end() || after - ninj_fall.begin() < 2) throw MeasureError("no NINJ edge at an injection");
    double previous = *(after - 1), before = *(after - 2);
    double free_running = previous + (previous - before);
    theta_sum += t - free_running;
    pull_sum += free_running - *after;
    ++aligned;
  }
  if (aligned == 0) throw MeasureError("no injection instant in the settled periods");
  std::cout << "theta_ps = " << theta_sum / aligned * 1e12 << "\n";
  std::cout << "pull_ps = " << pull_sum / aligned * 1e12 << "\n";
  std::cout << "cpu_min_loop = " << cpu_loop << "\n";
  std::cout << "div_refb_max_ps = " << phase.max_abs * 1e12 << "\n";
  std::cout << "locked = " << (f.locked ? 1 : 0) << "\n";
  if (f.locked) {
    f.dj_ps = deterministic_jitter(ck_rise, windows, kRefPeriod / kNsel) * 1e12;
    f.spe_ps = std::fabs(phase.mean) * 1e12;
    f.duty = duty_percent(ck_rise, ck_fall, windows.front(), windows.back());
    double energy = 0;
    const auto& idd = w.at("idd");
    for (size_t i = 1; i < w.time.size(); ++i) {
      if (w.time[i] < windows.front() || w.time[i] > windows.back()) continue;
      energy += -0.5 * (idd[i] + idd[i - 1]) * vdd * (w.time[i] - w.time[i - 1]);
    }
    f.power_mw = energy / (windows.back() - windows.front()) * 1e3;
    std::cout << "dj_pp_ps = " << f.dj_ps << "\n"
              << "spe_ps = " << f.spe_ps << "\n"
              << "duty_pct = " << f.duty << "\n"
              << "power_mw = " << f.power_mw << "\n";
  }
  std::cout << "cpu_min_bench = " << child_cpu_minutes() - cpu_start << "\n";
  return 0;
}

// One block deck in a run folder of its own, with every cell and the given parameters
int run_block(const Setup& s, const std::string& deck, const std::vector<std::string>& params) {
  std::string name = deck, text;
  for (const auto& p : params) {
    auto eq = p.find('=');
    if (eq == std::string::npos) throw MeasureError("a parameter needs name=value: " + p);
    name += "_" + p.substr(0, eq) + p.substr(eq + 1);
    text += ".param " + p + "\n";
  }
  std::string folder = s.dir + "/" + name;
  prepare_folder(s, folder, cells_text(s), text);
  auto r = run_ngspice(folder, s.root + "/benches/" + deck + ".sp", false);
  for (const auto& [key, value] : r.figures) std::cout << key << " = " << value << "\n";
  return 0;
}

// Tuning curves from the ring bench: every band at trims 0, 128 and 255, as a table for the datasheet's plot
int run_tuning_table(const Setup& s, const std::string& out_path) {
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
  write_text(out_path, table.str());
  return 0;
}

Setup make_setup(int argc, char** argv, int first, std::vector<std::string>* params = nullptr) {
  Setup s;
  char cwd[4096];
  if (!getcwd(cwd, sizeof cwd)) throw MeasureError("no working folder");
  s.root = env_or("SEALOCK_ROOT", cwd);
  s.pdk_root = env_or("PDK_ROOT", "/opt/pdk");
  s.corner = env_or("SIGNOFF_CORNER", "tt");
  s.header = env_or("SIGNOFF_HEADER", "");
  s.netlist = env_or("SIGNOFF_NETLIST", "");
  s.dir = env_or("SIGNOFF_DIR", "");
  for (int i = first; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--corner" && i + 1 < argc) s.corner = argv[++i];
    else if (a == "--stand-in" && i + 1 < argc) {
      std::istringstream list(argv[++i]);
      std::string name;
      while (std::getline(list, name, ',')) s.stand_ins.insert(name);
    } else if (a == "--dir" && i + 1 < argc) s.dir = argv[++i];
    else if (a == "--param" && i + 1 < argc && params) params->push_back(argv[++i]);
    else throw MeasureError("unknown argument " + a);
  }
  if (s.dir.empty()) s.dir = s.root + "/build/bench/" + s.corner;
  if (s.dir[0] != '/') s.dir = std::string(cwd) + "/" + s.dir;
  make_dirs(s.dir);
  if (s.header.empty()) {
    for (const auto& c : read_corners(s.root + "/signoff/sealock.limits.toml"))
      if (c.name == s.corner) {
        s.header = s.dir + "/corner_header.sp";
        write_text(s.header, corner_header(c, s.pdk_root));
      }
    if (s.header.empty()) throw MeasureError("no corner named " + s.corner);
  }
  std::cout << "corner " << s.corner << "\n";
  return s;
}

}  // namespace

int main(int argc, char** argv) {
  std::string usage =
      "usage: sealock-bench loop|tune [--corner NAME] [--stand-in ring,inj,...] [--dir DIR]\n"
      "       sealock-bench block DECK [--corner NAME] [--param NAME=VALUE ...] [--dir DIR]\n"
      "       sealock-bench tuning [--corner NAME] [--dir DIR]";
  if (argc < 2) {
    std::cerr << usage << "\n";
    return 2;
  }
  std::string command = argv[1];
  try {
    if (command == "block") {
      if (argc < 3) throw MeasureError("block needs a deck name");
      std::vector<std::string> params;
      Setup s = make_setup(argc, argv, 3, &params);
      return run_block(s, argv[2], params);
    }
    Setup s = make_setup(argc, argv, 2);
    if (command == "loop") return run_loop(s);
    if (command == "bringup") return run_loop(s);
    if (command == "tuning") return run_tuning_table(s, s.dir + "/tuning.dat");
    if (command == "tune") {
      std::string cells = cells_text(s);
      check_cells(s, cells);
      tune(s, cells);
      return 0;
    }
    std::cerr << usage << "\n";
    return 2;
  } catch (const std::exception& e) {
    std::cout << "sealock-bench failed: " << e.what() << "\n";
    return 1;
  }
}
