// Corner fit of the loop model
#include "fit.hpp"

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <limits>
#include <set>
#include <sstream>

namespace sealock {

const std::vector<int> CornerFit::kTrimPoints = {0, 64, 128, 192, 255};

namespace {

constexpr int kBands = 16;
const char* kPtcPrefix = "ptc_corr_ps_";
const char* kStepPrefix = "s_step_t";

const std::vector<std::string> kScalars = {"vdd", "s_vdd", "beta", "ptc_zero_ps", "strobe_delay_ps",
                                           "sampler_balance_ps", "div_delay_ps", "ckdiv_lead_ps",
                                           "trim_kick_ps"};
const std::vector<std::string> kOptional = {"restart_delay_ps", "ref_to_refb_ps", "jitter_sigma_ps", "freq_noise_psd",
                                            "starve_tau_ns"};

std::string table_key(int band, int trim) {
  return "f_ghz_b" + std::to_string(band) + "_t" + std::to_string(trim);
}

std::string gain_key(int band) { return "g_b" + std::to_string(band); }

std::string ptc_key(double theta_ps) {
  std::ostringstream key;
  key << kPtcPrefix << (theta_ps < 0 ? "m" : "p") << std::fabs(theta_ps);
  return key.str();
}

// Reads a number that fills the whole text
bool parse_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end == text.c_str() + text.size() && std::isfinite(value);
}

std::string trimmed(const std::string& text) {
  size_t a = text.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  size_t b = text.find_last_not_of(" \t\r");
  return text.substr(a, b - a + 1);
}

double required(const FitFigures& figures, const std::string& key) {
  auto it = figures.find(key);
  if (it == figures.end()) throw MeasureError("fit: no " + key);
  return it->second;
}

}  // namespace

CornerFit fit_from_figures(const std::string& corner, const FitFigures& figures, bool step_fit) {
  if (corner.empty()) throw MeasureError("fit: no corner name");
  CornerFit fit;
  fit.corner = corner;
  std::set<std::string> used;
  auto take = [&](const std::string& key) {
    used.insert(key);
    return required(figures, key);
  };

  fit.vdd = take("vdd");
  if (!(fit.vdd > 0.3 && fit.vdd < 1.5)) throw MeasureError("fit: vdd out of range");

  // Tuning table, rising in trim in every band. A band whose five points are all NaN is absent (the loop bench's
  // step fit holds only the tuned band) and fails the model if it reaches it; a band partly NaN is an error.
  fit.f_ghz.assign(kBands, std::vector<double>(CornerFit::kTrimPoints.size()));
  int whole = 0;
  for (int band = 0; band < kBands; ++band) {
    int absent = 0;
    for (int trim : CornerFit::kTrimPoints) absent += std::isnan(take(table_key(band, trim)));
    if (step_fit && absent == static_cast<int>(CornerFit::kTrimPoints.size())) {
      for (double& f : fit.f_ghz[band]) f = std::numeric_limits<double>::quiet_NaN();
      continue;
    }
    if (absent > 0) throw MeasureError("fit: band " + std::to_string(band) + " has NaN in its table");
    ++whole;
    for (size_t i = 0; i < CornerFit::kTrimPoints.size(); ++i) {
      double f = take(table_key(band, CornerFit::kTrimPoints[i]));
      if (!(f > 0.1 && f < 20)) throw MeasureError("fit: " + table_key(band, CornerFit::kTrimPoints[i]) + " out of range");
      if (i > 0 && f <= fit.f_ghz[band][i - 1])
        throw MeasureError("fit: band " + std::to_string(band) + " does not rise with trim");
      fit.f_ghz[band][i] = f;
    }
  }
  if (whole == 0) throw MeasureError("fit: no band of the tuning table is whole");
  for (int band = 0; band < kBands; ++band) {
    auto it = figures.find(gain_key(band));
    if (it == figures.end()) continue;
    used.insert(it->first);
    if (static_cast<int>(fit.g.size()) != band) throw MeasureError("fit: g given for some bands only");
    fit.g.push_back(it->second);
  }
  if (!fit.g.empty() && fit.g.size() != kBands) throw MeasureError("fit: g given for some bands only");

  fit.s_vdd = take("s_vdd");
  if (!(std::fabs(fit.s_vdd) < 5)) throw MeasureError("fit: s_vdd out of range");

  // Transfer curve: every ptc key, theta from its name
  std::vector<std::pair<double, double>> curve;
  for (const auto& [key, value] : figures) {
    if (key.rfind(kPtcPrefix, 0) != 0) continue;
    std::string rest = key.substr(std::string(kPtcPrefix).size());
    double magnitude = 0;
    if (rest.size() < 2 || (rest[0] != 'm' && rest[0] != 'p') || !parse_number(rest.substr(1), magnitude) ||
        magnitude < 0)
      throw MeasureError("fit: garbled transfer-curve key " + key);
    double theta = rest[0] == 'm' ? -magnitude : magnitude;
    if (theta != 0 && !(value * theta > 0 && std::fabs(value) < 2 * std::fabs(theta)))
      throw MeasureError("fit: " + key + " does not correct toward the injection");
    curve.emplace_back(theta, value);
    used.insert(key);
  }
  std::sort(curve.begin(), curve.end());
  for (size_t i = 1; i < curve.size(); ++i)
    if (curve[i].first == curve[i - 1].first) throw MeasureError("fit: transfer curve repeats a theta");
  // The step fit's curve covers the thetas the steps visit, both signs past 20 ps
  double reach = step_fit ? 20 : 40;
  if (curve.empty() || curve.front().first > -reach || curve.back().first < reach)
    throw MeasureError("fit: transfer curve does not reach -" + std::to_string(static_cast<int>(reach)) + " and +" +
                       std::to_string(static_cast<int>(reach)) + " ps");
  bool near_negative = false, near_positive = false;
  for (const auto& [theta, value] : curve) {
    near_negative |= theta < 0 && theta >= -2;
    near_positive |= theta > 0 && theta <= 2;
  }
  if (!step_fit && (!near_negative || !near_positive))
    throw MeasureError("fit: transfer curve has no point within 2 ps of zero");
  for (const auto& [theta, value] : curve) {
    fit.ptc_theta_ps.push_back(theta);
    fit.ptc_corr_ps.push_back(value);
  }

  fit.beta = take("beta");
  if (!(fit.beta > 0 && fit.beta < 1.5)) throw MeasureError("fit: beta out of range");
  fit.ptc_zero_ps = take("ptc_zero_ps");
  fit.strobe_delay_ps = take("strobe_delay_ps");
  fit.sampler_balance_ps = take("sampler_balance_ps");
  fit.div_delay_ps = take("div_delay_ps");
  fit.ckdiv_lead_ps = take("ckdiv_lead_ps");
  fit.trim_kick_ps = take("trim_kick_ps");
  for (const char* key : {"ptc_zero_ps", "strobe_delay_ps", "sampler_balance_ps", "div_delay_ps", "ckdiv_lead_ps"})
    if (!(std::fabs(figures.at(key)) < 200) && !(step_fit && std::string(key) == "ckdiv_lead_ps"))
      throw MeasureError(std::string("fit: ") + key + " out of range");
  // The step fit takes CKDIV's lead on the NINJ fall after it, up to a ring period (at 2.5 GHz, 400 ps)
  if (step_fit && !(fit.ckdiv_lead_ps >= 0 && fit.ckdiv_lead_ps < 400)) throw MeasureError("fit: ckdiv_lead_ps out of range");
  if (!(fit.trim_kick_ps >= 0 && fit.trim_kick_ps < 50)) throw MeasureError("fit: trim_kick_ps out of range");

  // Optional terms
  auto optional = [&](const std::string& key, double& field) {
    auto it = figures.find(key);
    if (it == figures.end()) return;
    used.insert(key);
    if (!(it->second >= 0)) throw MeasureError("fit: " + key + " negative");
    field = it->second;
  };
  optional("restart_delay_ps", fit.restart_delay_ps);
  optional("ref_to_refb_ps", fit.ref_to_refb_ps);
  if (!(fit.ref_to_refb_ps < 1000)) throw MeasureError("fit: ref_to_refb_ps out of range");
  optional("jitter_sigma_ps", fit.jitter_sigma_ps);
  optional("freq_noise_psd", fit.freq_noise_psd);
  optional("starve_tau_ns", fit.starve_tau_ns);
  if (!(fit.starve_tau_ns > 0 && fit.starve_tau_ns < 10000)) throw MeasureError("fit: starve_tau_ns out of range");

  // Supply-step response: every s_step_t key, t from its name
  std::vector<std::pair<double, double>> response;
  for (const auto& [key, value] : figures) {
    if (key.rfind(kStepPrefix, 0) != 0) continue;
    double t_ns = 0;
    if (!parse_number(key.substr(std::string(kStepPrefix).size()), t_ns) || t_ns < 0)
      throw MeasureError("fit: garbled supply-step key " + key);
    if (!(std::fabs(value) < 5)) throw MeasureError("fit: " + key + " out of range");
    response.emplace_back(t_ns, value);
    used.insert(key);
  }
  std::sort(response.begin(), response.end());
  if (!response.empty() && (response.size() < 3 || response.front().first != 0))
    throw MeasureError("fit: the supply-step response needs 3 points or more, one at t = 0");
  for (size_t i = 0; i < response.size(); ++i) {
    if (i > 0 && response[i].first == response[i - 1].first) throw MeasureError("fit: supply-step response repeats a time");
    fit.s_step_t_ns.push_back(response[i].first);
    fit.s_step.push_back(response[i].second);
  }

  for (const auto& [key, value] : figures)
    if (!used.count(key)) throw MeasureError("fit: unknown key " + key);
  return fit;
}

FitFigures select_fit_figures(const FitFigures& figures) {
  FitFigures chosen;
  for (const auto& [key, value] : figures) {
    bool known = std::find(kScalars.begin(), kScalars.end(), key) != kScalars.end() ||
                 std::find(kOptional.begin(), kOptional.end(), key) != kOptional.end() ||
                 key.rfind(kPtcPrefix, 0) == 0 || key.rfind(kStepPrefix, 0) == 0;
    for (int band = 0; band < kBands && !known; ++band) {
      known = key == gain_key(band);
      for (int trim : CornerFit::kTrimPoints) known = known || key == table_key(band, trim);
    }
    if (known) chosen[key] = value;
  }
  return chosen;
}

FitFigures fit_figures(const CornerFit& fit) {
  FitFigures figures;
  figures["vdd"] = fit.vdd;
  for (size_t band = 0; band < fit.f_ghz.size(); ++band)
    for (size_t i = 0; i < CornerFit::kTrimPoints.size(); ++i)
      figures[table_key(static_cast<int>(band), CornerFit::kTrimPoints[i])] = fit.f_ghz[band][i];
  for (size_t band = 0; band < fit.g.size(); ++band) figures[gain_key(static_cast<int>(band))] = fit.g[band];
  figures["s_vdd"] = fit.s_vdd;
  for (size_t i = 0; i < fit.ptc_theta_ps.size(); ++i) figures[ptc_key(fit.ptc_theta_ps[i])] = fit.ptc_corr_ps[i];
  figures["beta"] = fit.beta;
  figures["ptc_zero_ps"] = fit.ptc_zero_ps;
  figures["strobe_delay_ps"] = fit.strobe_delay_ps;
  figures["sampler_balance_ps"] = fit.sampler_balance_ps;
  figures["div_delay_ps"] = fit.div_delay_ps;
  figures["ckdiv_lead_ps"] = fit.ckdiv_lead_ps;
  figures["trim_kick_ps"] = fit.trim_kick_ps;
  figures["restart_delay_ps"] = fit.restart_delay_ps;
  figures["ref_to_refb_ps"] = fit.ref_to_refb_ps;
  figures["jitter_sigma_ps"] = fit.jitter_sigma_ps;
  figures["freq_noise_psd"] = fit.freq_noise_psd;
  figures["starve_tau_ns"] = fit.starve_tau_ns;
  for (size_t i = 0; i < fit.s_step_t_ns.size(); ++i) {
    std::ostringstream key;
    key << kStepPrefix << fit.s_step_t_ns[i];
    figures[key.str()] = fit.s_step[i];
  }
  return figures;
}

CornerFit read_fit(const std::string& path, bool step_fit) {
  std::ifstream in(path);
  if (!in) throw MeasureError("fit: cannot read " + path);
  std::string line, corner;
  FitFigures figures;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::string text = trimmed(line);
    if (text.empty() || text[0] == '#') continue;
    size_t equals = text.find('=');
    std::string where = path + ":" + std::to_string(number);
    if (equals == std::string::npos) throw MeasureError("fit: unparsed line " + where);
    std::string key = trimmed(text.substr(0, equals));
    std::string value = trimmed(text.substr(equals + 1));
    if (key == "corner") {
      if (!corner.empty() || value.empty()) throw MeasureError("fit: bad corner line " + where);
      corner = value;
      continue;
    }
    double number_value = 0;
    // The tuning table alone may hold NaN, for a band the fit does not hold
    bool table = step_fit && key.rfind("f_ghz_b", 0) == 0 && value == "nan";
    if (table) number_value = std::numeric_limits<double>::quiet_NaN();
    else if (key.empty() || !parse_number(value, number_value)) throw MeasureError("fit: unparsed line " + where);
    if (!figures.emplace(key, number_value).second) throw MeasureError("fit: repeated key " + key + " at " + where);
  }
  if (in.bad()) throw MeasureError("fit: read error in " + path);
  return fit_from_figures(corner, figures, step_fit);
}

void write_fit(const std::string& path, const CornerFit& fit) {
  std::ostringstream text;
  text << "corner = " << fit.corner << "\n" << std::setprecision(10);
  for (const auto& [key, value] : fit_figures(fit)) text << key << " = " << value << "\n";
  std::ofstream out(path);
  out << text.str();
  if (!out) throw MeasureError("fit: cannot write " + path);
}

double fit_frequency(const CornerFit& fit, int band, int trim) {
  if (band < 0 || band >= static_cast<int>(fit.f_ghz.size()) || trim < 0 || trim > 255)
    throw MeasureError("fit: code out of range");
  const auto& points = CornerFit::kTrimPoints;
  size_t i = 1;
  while (i + 1 < points.size() && trim > points[i]) ++i;
  double x = double(trim - points[i - 1]) / (points[i] - points[i - 1]);
  double a = fit.f_ghz[band][i - 1], b = fit.f_ghz[band][i];
  // A fit may hold only the bands a run needs (the loop bench's step fit holds the tuned band); any other is NaN
  if (!(a > 0) || !(b > 0)) throw MeasureError("fit: no frequency for band " + std::to_string(band));
  double log_f = (1 - x) * std::log(a) + x * std::log(b);
  return std::exp(log_f) * 1e9;
}

double fit_correction(const CornerFit& fit, double theta_ps, double ring_period_ps) {
  const auto& x = fit.ptc_theta_ps;
  const auto& y = fit.ptc_corr_ps;
  double half = ring_period_ps / 2;
  if (std::fabs(theta_ps) >= half) return 0;
  // Hold the end's correction, no more than theta
  if (theta_ps < x.front()) return std::max(y.front(), theta_ps);
  if (theta_ps > x.back()) return std::min(y.back(), theta_ps);
  size_t i = std::upper_bound(x.begin(), x.end(), theta_ps) - x.begin();
  if (i == x.size()) return y.back();
  double a = (theta_ps - x[i - 1]) / (x[i] - x[i - 1]);
  return (1 - a) * y[i - 1] + a * y[i];
}

}  // namespace sealock
