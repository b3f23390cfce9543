// Random-jitter estimate from the ring's impulse sensitivity and device noise
#include "rj_estimate.hpp"

#include "measure.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace sealock {

namespace {
constexpr double kPi = 3.14159265358979323846;

double sinc(double x) { return x == 0 ? 1.0 : std::sin(kPi * x) / (kPi * x); }
}  // namespace

void check_spectrum(const Spectrum& s, const std::string& what) {
  if (s.f_hz.size() < 2 || s.f_hz.size() != s.psd.size()) throw MeasureError(what + ": too few points");
  for (size_t i = 0; i < s.f_hz.size(); ++i) {
    if (!std::isfinite(s.f_hz[i]) || !std::isfinite(s.psd[i]) || s.f_hz[i] <= 0 || s.psd[i] <= 0)
      throw MeasureError(what + ": a point that is not a positive number");
    if (i > 0 && s.f_hz[i] <= s.f_hz[i - 1]) throw MeasureError(what + ": frequencies do not ascend");
  }
}

double Spectrum::at(double f) const {
  size_t n = f_hz.size();
  size_t i = 1;
  while (i + 1 < n && f > f_hz[i]) ++i;
  double slope = std::log(psd[i] / psd[i - 1]) / std::log(f_hz[i] / f_hz[i - 1]);
  return psd[i - 1] * std::pow(f / f_hz[i - 1], slope);
}

double isf_white(const CycleSource& source) {
  double sum = 0;
  for (size_t i = 0; i < source.h.size(); ++i) sum += source.h[i] * source.h[i] * source.white[i];
  return sum / source.h.size();
}

double isf_flicker(const CycleSource& source) {
  double mean = 0;
  for (size_t i = 0; i < source.h.size(); ++i) mean += source.h[i] * std::sqrt(source.flicker[i]);
  mean /= source.h.size();
  return mean * mean;
}

double increment_psd(const std::function<double(double)>& s_y, double f, double t_ref, int aliases) {
  double f_ref = 1.0 / t_ref, sum = 0;
  for (int m = -aliases; m <= aliases; ++m) {
    double g = f + m * f_ref;
    if (g == 0) continue;
    double window = t_ref * sinc(g * t_ref);
    sum += s_y(std::fabs(g)) * window * window;
  }
  return sum;
}

double injection_shaping(double f, double beta, double t_ref) {
  double a = 1.0 - beta, w = 2 * kPi * f * t_ref;
  return 1.0 / (1.0 - 2 * a * std::cos(w) + a * a);
}

double integrated_rms(const std::function<double(double)>& psd, double f1, double f2, int points) {
  if (!(f1 > 0 && f2 > f1)) throw MeasureError("integration band is not ascending");
  double step = std::log(f2 / f1) / points, sum = 0;
  double previous = psd(f1) * f1;
  for (int i = 1; i <= points; ++i) {
    double f = f1 * std::exp(step * i);
    double value = psd(f) * f;
    sum += 0.5 * (previous + value) * step;
    previous = value;
  }
  if (!std::isfinite(sum) || sum < 0) throw MeasureError("integrated noise is not a number");
  return std::sqrt(sum);
}

double locked_jitter(const std::function<double(double)>& s_y, double beta, double t_ref, double f1, double f2) {
  if (!(beta > 0 && beta <= 1)) throw MeasureError("beta must lie in (0, 1]");
  if (f2 > 0.5 / t_ref * (1 + 1e-9)) throw MeasureError("integration band passes half the reference rate");
  auto shaped = [&](double f) { return increment_psd(s_y, f, t_ref) * injection_shaping(f, beta, t_ref); };
  return integrated_rms(shaped, f1, f2);
}

double pole_share(double pole_hz, double f1, double f2) {
  if (!(pole_hz > 0) || !(f1 >= 0 && f2 > f1)) throw MeasureError("the pole's band is not ascending");
  return 2 / kPi * (std::atan(f2 / pole_hz) - std::atan(f1 / pole_hz));
}

double ktc_jitter(double t_ref, double beta, double kelvin, double c, double kn, double kp, double share) {
  if (!(t_ref > 0 && beta > 0 && beta <= 1 && kelvin > 0 && c > 0 && share >= 0 && share <= 1))
    throw MeasureError("the kT/C estimate needs a positive period, temperature and capacitance, beta in (0, 1]");
  const double boltzmann = 1.380649e-23;
  return t_ref / beta * std::sqrt(share * boltzmann * kelvin / c * (kn * kn + kp * kp));
}

double phase_noise_dbc(double time_psd, double f0) {
  double w0 = 2 * kPi * f0;
  return 10 * std::log10(0.5 * w0 * w0 * time_psd);
}

std::vector<double> Table::column(const std::string& name) const {
  for (size_t c = 0; c < columns.size(); ++c)
    if (columns[c] == name) {
      std::vector<double> out;
      for (const auto& row : rows) out.push_back(row[c]);
      return out;
    }
  throw MeasureError("no column " + name + " in the noise table");
}

Table read_table(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw MeasureError("cannot read " + path);
  Table table;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    std::istringstream fields(line);
    std::string field;
    if (table.columns.empty()) {
      while (fields >> field) table.columns.push_back(field);
      continue;
    }
    std::vector<double> row;
    while (fields >> field) {
      size_t used = 0;
      double value = 0;
      try {
        value = std::stod(field, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used != field.size() || !std::isfinite(value))
        throw MeasureError(path + " line " + std::to_string(number) + ": '" + field + "' is not a number");
      row.push_back(value);
    }
    if (row.size() != table.columns.size())
      throw MeasureError(path + " line " + std::to_string(number) + ": " + std::to_string(row.size()) +
                         " fields for " + std::to_string(table.columns.size()) + " columns");
    table.rows.push_back(row);
  }
  if (table.columns.empty() || table.rows.empty()) throw MeasureError(path + " holds no table");
  return table;
}

void write_table(const std::string& path, const Table& table, const std::string& comment) {
  std::ofstream out(path);
  if (!out) throw MeasureError("cannot write " + path);
  std::istringstream lines(comment);
  std::string line;
  while (std::getline(lines, line)) out << "# " << line << "\n";
  for (size_t c = 0; c < table.columns.size(); ++c) out << (c ? " " : "") << table.columns[c];
  out << "\n";
  out.precision(6);
  for (const auto& row : table.rows) {
    for (size_t c = 0; c < row.size(); ++c) out << (c ? " " : "") << row[c];
    out << "\n";
  }
}

}  // namespace sealock
