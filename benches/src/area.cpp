// Analog area from device sizes. The rules of thumb, stated where they are used:
//   transistor  (nfin x fin pitch + one fin pitch of well edge) x (gate length + 2 contacted poly pitches x 0.5)
//               a device, with fin pitch 27 nm and contacted poly pitch 54 nm (the kit's design rule manual),
//               times m; a diffusion shared with a neighbour is not credited, so the estimate is high
//   resistor    a high-resistance layer of 1 kohm/sq drawn 0.1 um wide at 0.2 um pitch: 0.02 um2 a square
//   capacitor   a stacked metal finger capacitor of 2 fF/um2
// A value given as {NUMBER*rscale} or {NUMBER*cscale} is taken at its nominal NUMBER.
#include "area.hpp"

#include "measure.hpp"

#include <cctype>
#include <cmath>
#include <sstream>

namespace sealock {

namespace {

constexpr double kFinPitchUm = 0.027;
constexpr double kPolyPitchUm = 0.054;
constexpr double kResistorUm2PerSquare = 0.02;
constexpr double kOhmsPerSquare = 1000.0;
constexpr double kCapFfPerUm2 = 2.0;

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// A SPICE number with an optional scale suffix: 16.02k, 600f, 1.5381meg, 20n
double spice_number(const std::string& text) {
  std::string t = lower(text);
  size_t used = 0;
  double v = 0;
  try {
    v = std::stod(t, &used);
  } catch (const std::exception&) {
    throw MeasureError("not a number: " + text);
  }
  std::string suffix = t.substr(used);
  if (suffix.rfind("meg", 0) == 0) return v * 1e6;
  if (suffix.empty()) return v;
  switch (suffix[0]) {
    case 't': return v * 1e12;
    case 'g': return v * 1e9;
    case 'k': return v * 1e3;
    case 'm': return v * 1e-3;
    case 'u': return v * 1e-6;
    case 'n': return v * 1e-9;
    case 'p': return v * 1e-12;
    case 'f': return v * 1e-15;
    case 'a': return v * 1e-18;
    default: throw MeasureError("unknown scale in " + text);
  }
}

// R or C value field: a number, or {NUMBER*rscale} / {NUMBER*cscale}; {cwire} returns -1 (a wire load)
double element_value(const std::string& field) {
  std::string f = lower(field);
  if (f.find("cwire") != std::string::npos) return -1;
  if (f.front() == '{') {
    auto star = f.find('*');
    auto end = f.find('}');
    if (end == std::string::npos) throw MeasureError("unclosed value " + field);
    std::string number = f.substr(1, (star == std::string::npos ? end : star) - 1);
    std::string rest = star == std::string::npos ? "" : f.substr(star + 1, end - star - 1);
    if (!rest.empty() && rest != "rscale" && rest != "cscale") throw MeasureError("value not read: " + field);
    return spice_number(number);
  }
  return spice_number(f);
}

double param(const std::string& line, const std::string& name, double fallback, bool required) {
  std::istringstream in(line);
  std::string field;
  while (in >> field) {
    std::string f = lower(field);
    if (f.rfind(name + "=", 0) == 0) return spice_number(f.substr(name.size() + 1));
  }
  if (required) throw MeasureError("no " + name + " on device line: " + line);
  return fallback;
}

}  // namespace

std::map<std::string, AreaEstimate> estimate_area(const std::string& netlist_text) {
  std::map<std::string, AreaEstimate> cells;
  std::istringstream in(netlist_text);
  std::string line, current;
  while (std::getline(in, line)) {
    std::istringstream f(line);
    std::string first;
    if (!(f >> first)) continue;
    std::string key = lower(first);
    if (key == ".subckt") {
      f >> current;
      cells[current];
      continue;
    }
    if (key.rfind(".ends", 0) == 0) {
      current.clear();
      continue;
    }
    if (current.empty()) continue;
    AreaEstimate& a = cells[current];
    char kind = key[0];
    if (kind == 'n' || kind == 'm') {
      double nfin = param(line, "nfin", 0, true);
      double l_um = param(line, "l", 0, true) * 1e6;
      double m = param(line, "m", 1, false) * param(line, "nf", 1, false);
      if (nfin <= 0 || l_um <= 0 || m <= 0) throw MeasureError("device size not read: " + line);
      a.transistors_um2 += (nfin * kFinPitchUm + kFinPitchUm) * (l_um + kPolyPitchUm) * m;
      ++a.devices;
    } else if (kind == 'r' || kind == 'c') {
      std::string n1, n2, value;
      if (!(f >> n1 >> n2 >> value)) throw MeasureError("element line not read: " + line);
      double v = element_value(value);
      if (v < 0) continue;
      if (kind == 'r') a.resistors_um2 += v / kOhmsPerSquare * kResistorUm2PerSquare;
      else a.capacitors_um2 += v * 1e15 / kCapFfPerUm2;
    }
  }
  return cells;
}

}  // namespace sealock
