// Mismatch runs: seeded threshold offsets, their statistics and the sampler's balance
#include "mismatch.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <random>
#include <set>
#include <sstream>

namespace sealock {

namespace {

std::string lowered(std::string text) {
  for (auto& ch : text) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return text;
}

std::string trimmed(const std::string& s) {
  size_t a = s.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  size_t b = s.find_last_not_of(" \t\r");
  return s.substr(a, b - a + 1);
}

// A plain number, no suffix or expression
double plain_number(const std::string& text, const std::string& what) {
  size_t used = 0;
  double v = 0;
  try {
    v = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != text.size() || !std::isfinite(v))
    throw MeasureError("cannot read " + what + " '" + text + "'");
  return v;
}

}  // namespace

double threshold_sigma(double nfin, double m) {
  if (!(nfin >= 1) || !(m >= 1)) throw MeasureError("a device needs nfin and m of at least 1");
  return kThresholdSigmaOneFin / std::sqrt(nfin * m);
}

MismatchNetlist with_mismatch(const std::string& cells, const std::vector<std::string>& subckts, unsigned seed) {
  std::mt19937 generator(seed);
  std::normal_distribution<double> unit(0.0, 1.0);
  std::set<std::string> wanted, found;
  for (const auto& name : subckts) wanted.insert(lowered(name));

  std::vector<std::string> lines;
  std::istringstream in(cells);
  for (std::string line; std::getline(in, line);) lines.push_back(line);

  MismatchNetlist out;
  std::string current;
  std::map<std::string, int> per_cell;
  for (size_t i = 0; i < lines.size(); ++i) {
    std::string t = lowered(trimmed(lines[i]));
    if (t.rfind(".subckt", 0) == 0) {
      std::istringstream f(t);
      std::string keyword, name;
      f >> keyword >> name;
      current = wanted.count(name) ? name : "";
      if (!current.empty()) found.insert(name);
      continue;
    }
    if (t.rfind(".ends", 0) == 0) {
      current.clear();
      continue;
    }
    if (current.empty() || t.empty()) continue;
    if (t[0] == 'x') throw MeasureError("subcircuit instance inside " + current + ", which mismatch does not reach");
    if (t[0] != 'n' && t[0] != 'm') continue;

    // Join the statement's continuation lines and read its fins and multiplier
    size_t last = i;
    std::string statement = t;
    while (last + 1 < lines.size() && trimmed(lines[last + 1]).rfind('+', 0) == 0)
      statement += " " + lowered(trimmed(lines[++last]).substr(1));
    double nfin = 0, m = 1;
    std::istringstream fields(statement);
    for (std::string field; fields >> field;) {
      auto eq = field.find('=');
      if (eq == std::string::npos) continue;
      std::string key = field.substr(0, eq), value = field.substr(eq + 1);
      if (key == "nfin") nfin = plain_number(value, "nfin of " + statement);
      else if (key == "m") m = plain_number(value, "m of " + statement);
      else if (key == "delvtrand") throw MeasureError("device already holds delvtrand: " + statement);
    }
    if (nfin == 0) throw MeasureError("device has no nfin: " + statement);

    // Append the offset to the statement's last line
    double offset = threshold_sigma(nfin, m) * unit(generator);
    std::ostringstream value;
    value << std::setprecision(6) << offset;
    lines[last] += " delvtrand=" + value.str();
    ++out.devices;
    ++per_cell[current];
    i = last;
  }
  for (const auto& name : wanted) {
    if (!found.count(name)) throw MeasureError("no subcircuit " + name + " in the netlist for mismatch");
    if (!per_cell[name]) throw MeasureError("subcircuit " + name + " has no transistor for mismatch");
  }
  for (const auto& line : lines) out.text += line + "\n";
  return out;
}

SeedStatistic mean_plus_3sigma(const std::vector<double>& values) {
  if (values.size() < 2) throw MeasureError("a statistic needs at least two seeds");
  SeedStatistic s;
  for (double v : values) {
    if (!std::isfinite(v)) throw MeasureError("a seed's value is not a number");
    s.mean += v;
  }
  s.mean /= values.size();
  double squares = 0;
  for (double v : values) squares += (v - s.mean) * (v - s.mean);
  s.sigma = std::sqrt(squares / (values.size() - 1));
  s.figure = std::fabs(s.mean) + 3 * s.sigma;
  return s;
}

double furthest_from(const std::vector<double>& values, double centre, size_t* index) {
  if (values.empty()) throw MeasureError("no seed to pick the worst from");
  size_t worst = 0;
  for (size_t i = 0; i < values.size(); ++i) {
    if (!std::isfinite(values[i])) throw MeasureError("a seed's value is not a number");
    if (std::fabs(values[i] - centre) > std::fabs(values[worst] - centre)) worst = i;
  }
  if (index) *index = worst;
  return values[worst];
}

std::vector<Trial> read_trials(const Waveforms& w, double vdd, double t_first, double period, int count,
                               double history_at, double decision_at) {
  double half = vdd / 2;
  auto clock = crossings(w.time, w.at("clock"), half, Edge::rising);
  auto data = crossings(w.time, w.at("data"), half, Edge::rising);
  auto strobe = crossings(w.time, w.at("strobe"), half, Edge::rising);
  const auto& q = w.at("q");

  // One edge of each kind inside a trial's period
  auto one_in = [](const std::vector<double>& edges, double from, double to, const char* what) {
    double found = 0;
    int n = 0;
    for (double t : edges)
      if (t >= from && t < to) {
        found = t;
        ++n;
      }
    if (n != 1) throw MeasureError(std::string("a trial holds ") + std::to_string(n) + " rising edges of " + what);
    return found;
  };
  std::vector<Trial> trials;
  for (int k = 0; k < count; ++k) {
    double from = t_first + k * period, to = from + period;
    Trial trial;
    double c = one_in(clock, from, to, "CLK");
    trial.data_clock = one_in(data, from, to, "D") - c;
    trial.strobe_clock = one_in(strobe, from, to, "the strobe") - c;

    // Q before D moves holds the last decision, which must be a clean level
    double before = sample(w.time, q, from + history_at);
    trial.history = before > 0.8 * vdd ? 1 : before < 0.2 * vdd ? 0 : -1;
    if (trial.history < 0) throw MeasureError("Q holds no clean level before a trial");
    double after = sample(w.time, q, from + decision_at);
    trial.decision = after > 0.8 * vdd ? 1 : after < 0.2 * vdd ? 0 : -1;
    trials.push_back(trial);
  }
  return trials;
}

Balance sampler_balance(const std::vector<Trial>& trials, double max_bracket) {
  double latest_win = -1e300, earliest_loss = 1e300;
  int wins = 0, losses = 0;
  for (const auto& t : trials) {
    if (!std::isfinite(t.data_clock)) throw MeasureError("a trial's offset is not a number");
    if (t.decision == 1) {
      latest_win = std::max(latest_win, t.data_clock);
      ++wins;
    } else if (t.decision == 0) {
      earliest_loss = std::min(earliest_loss, t.data_clock);
      ++losses;
    }
  }
  if (wins == 0 || losses == 0) throw OutsideRange("the balance lies outside the offsets tried");
  if (latest_win >= earliest_loss) throw MeasureError("the decisions do not change once with D's offset");
  if (earliest_loss - latest_win > max_bracket) throw OutsideRange("the search did not close on the balance");
  return {(latest_win + earliest_loss) / 2, earliest_loss - latest_win};
}

void check_delvtrand(const Setup& s, const std::string& folder) {
  prepare_folder(s, folder, "", "");
  auto r = run_ngspice(folder, s.root + "/benches/blk_delvtrand.sp", false);
  for (const char* name : {"shift_n_mv", "shift_p_mv", "delvtrand_mv"})
    if (!r.figures.count(name)) throw MeasureError(std::string("the delvtrand check printed no ") + name);
  double want = r.figures["delvtrand_mv"];
  std::cout << "delvtrand_shift_n_mv = " << r.figures["shift_n_mv"] << "\n"
            << "delvtrand_shift_p_mv = " << r.figures["shift_p_mv"] << "\n";
  for (const char* name : {"shift_n_mv", "shift_p_mv"})
    if (std::fabs(std::fabs(r.figures[name]) - want) > 0.02 * want)
      throw MeasureError(std::string("delvtrand does not move the threshold by its value (") + name + ")");
}

}  // namespace sealock
