// wire_loads: the margin table of every row at the normal wire load (the corners' cwire, 0.15 fF) and at the
// doubled load of `make wires` (signoff sim ... --at cwire=0.3e-15), from the two runs' values.csv files.
// The program around it is wire_loads.cpp; tests/test_wire_loads.cpp calls wire_loads::table directly.
//
// What fails (std::runtime_error, every problem of the pair named in one message):
//   a row in one file and not the other; a row without a value at a corner it is held at, in either file;
//   a corner of the table that the limits file does not name; a garbled file (see spec_files.hpp);
//   a 'where' of the normal file with --at settings, or of the doubled file without exactly "cwire=X".
// A row in neither file (its bench was not run) is listed below the table, not judged.
#pragma once

#include "spec_files.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace wire_loads {

using spec_files::format;
using spec_files::Row;

struct Options {
  std::string limits;
  std::vector<std::string> rows_files;    // the project's own [[spec]] rows (spec_files::add_rows)
  std::string no_value;                   // optional: rows the doubled run did not measure (row,corner,reason)
  std::string normal_run, normal_values;  // the run's command and commit, and its values.csv
  std::string wire_run, wire_values;
  std::vector<std::string> corners;       // the table's corners; empty: every corner of the limits file
  bool trial = false;                     // a trial on part of the benches: headed as such
};

// A row's margin at one figure: a share of the limit, or the distance itself where the limit is 0
struct Margin {
  bool limited = false, share = false;
  double value = 0;
};

inline Margin margin(const Row& r, double v) {
  Margin m;
  m.limited = r.has_min || r.has_max;
  if (r.has_min && r.has_max) {
    // Two-sided: the nearer bound, over half the window (100% at the centre, 0 at either bound)
    double half = (r.max - r.min) / 2;
    m.value = std::min(v - r.min, r.max - v);
    if (half > 0) { m.share = true; m.value /= half; }
  } else if (r.has_max) {
    m.value = r.max - v;
    if (r.max != 0) { m.share = true; m.value /= std::fabs(r.max); }
  } else if (r.has_min) {
    m.value = v - r.min;
    if (r.min != 0) { m.share = true; m.value /= std::fabs(r.min); }
  }
  return m;
}

inline bool holds(const Row& r, double v) { return !(r.has_min && v < r.min) && !(r.has_max && v > r.max); }

// The figures of one row at one corner and one load: every sample (mismatch rows hold 30)
struct Cell {
  std::vector<double> samples;
  bool met(const Row& r) const {
    return std::all_of(samples.begin(), samples.end(), [&](double v) { return holds(r, v); });
  }
  std::string figure(const Row& r) const {
    auto [least, greatest] = std::minmax_element(samples.begin(), samples.end());
    std::string text = *least == *greatest ? format(*least) : format(*least) + " to " + format(*greatest);
    return met(r) ? text : text + " miss";
  }
  // The worst sample's margin
  std::string margin_text(const Row& r) const {
    Margin worst;
    for (size_t i = 0; i < samples.size(); ++i) {
      Margin m = margin(r, samples[i]);
      if (i == 0 || m.value < worst.value) worst = m;
    }
    if (!worst.limited) return "no limit";
    if (worst.share) return format(100 * worst.value) + "%";
    return format(worst.value) + (r.unit.empty() ? "" : " " + r.unit) + " (absolute)";
  }
};

using Table = std::map<std::string, std::map<std::string, Cell>>;  // row -> corner -> figures

// cwire in fF, as the table prints it
inline std::string femto(double farad) {
  std::ostringstream o;
  o << std::fixed << std::setprecision(2) << farad * 1e15 << " fF";
  return o.str();
}

// One values.csv: its figures by row and corner, and the cwire its 'where' names (0 when none is named)
inline Table read_run(const std::string& path, const spec_files::Limits& limits, bool doubled, double* cwire) {
  Table table;
  std::set<std::string> known;
  for (const auto& c : limits.corners) known.insert(c.name);
  bool first = true;
  for (const spec_files::Value& v : spec_files::read_values(path)) {
    std::string corner = spec_files::where_corner(v.where);
    if (!known.count(corner)) throw std::runtime_error(path + ": corner '" + corner + "' is not in the limits file");
    std::string settings = v.where.size() > corner.size() ? spec_files::trim(v.where.substr(corner.size())) : "";
    double load = 0;
    if (doubled) {
      if (settings.rfind("cwire=", 0) != 0 || settings.find(' ') != std::string::npos)
        throw std::runtime_error(path + ": '" + v.where + "' is not a run with --at cwire=X alone");
      load = spec_files::number(settings.substr(6), path);
    } else if (!settings.empty()) {
      throw std::runtime_error(path + ": '" + v.where + "' carries --at settings; the normal run has none");
    }
    if (!first && load != *cwire) throw std::runtime_error(path + ": runs at more than one cwire");
    *cwire = load;
    first = false;
    table[v.row][corner].samples.push_back(v.value);
  }
  for (const auto& [row, unused] : table) {
    bool listed = std::any_of(limits.rows.begin(), limits.rows.end(), [&](const Row& r) { return r.name == row; });
    if (!listed) throw std::runtime_error(path + ": row " + row + " is not in the limits file");
  }
  return table;
}

// The rows the doubled run did not measure, by row and corner, with signoff's reason: a header
// "row,corner,reason", then one line each; a row or corner the limits file does not hold, or a line without its
// three fields, fails
using NoValue = std::map<std::string, std::map<std::string, std::string>>;
inline NoValue read_no_value(const std::string& path, const spec_files::Limits& limits) {
  NoValue out;
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::string line;
  if (!std::getline(in, line) || spec_files::trim(line) != "row,corner,reason")
    throw std::runtime_error("no row,corner,reason header in " + path);
  while (std::getline(in, line)) {
    if (spec_files::trim(line).empty()) continue;
    size_t a = line.find(','), b = a == std::string::npos ? a : line.find(',', a + 1);
    if (b == std::string::npos || b + 1 >= line.size()) throw std::runtime_error("unparsed line in " + path + ": " + line);
    std::string row = line.substr(0, a), corner = line.substr(a + 1, b - a - 1), reason = line.substr(b + 1);
    bool listed = std::any_of(limits.rows.begin(), limits.rows.end(), [&](const Row& r) { return r.name == row; });
    if (!listed) throw std::runtime_error(path + ": row " + row + " is not in the limits file");
    bool known = std::any_of(limits.corners.begin(), limits.corners.end(), [&](const auto& c) { return c.name == corner; });
    if (!known) throw std::runtime_error(path + ": corner '" + corner + "' is not in the limits file");
    out[row][corner] = reason;
  }
  return out;
}

inline std::string table(const Options& o) {
  spec_files::Limits limits = spec_files::read_limits(o.limits);
  for (const auto& f : o.rows_files) spec_files::add_rows(limits, f);
  std::vector<std::string> corners = o.corners;
  if (corners.empty())
    for (const auto& c : limits.corners) corners.push_back(c.name);
  if (corners.empty()) throw std::runtime_error(o.limits + ": no corner");
  // The normal load is the corners' cwire; the table has one column for it, so the corners must agree
  double normal_load = -1;
  for (const auto& name : corners) {
    auto c = std::find_if(limits.corners.begin(), limits.corners.end(), [&](const auto& k) { return k.name == name; });
    if (c == limits.corners.end()) throw std::runtime_error("corner " + name + " is not in " + o.limits);
    if (!c->params.count("cwire")) throw std::runtime_error("corner " + name + " sets no cwire in " + o.limits);
    if (normal_load >= 0 && c->params.at("cwire") != normal_load)
      throw std::runtime_error("the corners' cwire differ in " + o.limits);
    normal_load = c->params.at("cwire");
  }
  double none = 0, wire_load = 0;
  Table normal = read_run(o.normal_values, limits, false, &none);
  Table wire = read_run(o.wire_values, limits, true, &wire_load);
  if (wire.empty()) throw std::runtime_error(o.wire_values + ": no figure");
  if (wire_load == normal_load) throw std::runtime_error(o.wire_values + ": run at the normal cwire");
  NoValue no_value = o.no_value.empty() ? NoValue{} : read_no_value(o.no_value, limits);
  for (const auto& [row, at] : no_value)
    for (const auto& [corner, unused] : at)
      if (wire.count(row) && wire.at(row).count(corner))
        throw std::runtime_error(o.no_value + ": row " + row + " at " + corner + " has a value in " + o.wire_values);

  std::ostringstream out, errors, unmeasured, unheld;
  std::vector<std::string> broken, both, mended, lost;
  std::string n = femto(normal_load), w = femto(wire_load);
  out << "| Row | Corner | Limit | Unit | at " << n << " | margin | at " << w << " | margin |\n"
      << "|---|---|---|---|---|---|---|---|\n";
  for (const Row& r : limits.rows) {
    bool in_normal = normal.count(r.name), in_wire = wire.count(r.name) || no_value.count(r.name);
    if (!in_normal && !in_wire) {
      unmeasured << "- " << r.name << " (" << r.bench << "." << r.figure << ")\n";
      continue;
    }
    if (in_normal != in_wire) {
      errors << "row " << r.name << " is in " << (in_normal ? o.normal_values : o.wire_values) << " and not in "
             << (in_normal ? o.wire_values : o.normal_values) << "\n";
      continue;
    }
    std::vector<std::string> held;
    for (const auto& c : corners)
      if (r.corners.empty() || std::count(r.corners.begin(), r.corners.end(), c)) held.push_back(c);
    if (held.empty()) unheld << "- " << r.name << " (held at " << r.corners.size() << " other corners)\n";
    for (const auto& c : held) {
      bool missing = false;
      if (!normal.at(r.name).count(c)) {
        errors << "row " << r.name << " has no value at " << c << " in " << o.normal_values << "\n";
        missing = true;
      }
      bool unmeasured_here = no_value.count(r.name) && no_value.at(r.name).count(c);
      if (!unmeasured_here && !(wire.count(r.name) && wire.at(r.name).count(c))) {
        errors << "row " << r.name << " has no value at " << c << " in " << o.wire_values << "\n";
        missing = true;
      }
      if (missing) continue;
      const Cell& a = normal.at(r.name).at(c);
      if (unmeasured_here) {
        // No value at the doubled load is a failure there, with signoff's reason
        out << "| " << r.name << (r.stretch ? " (stretch)" : "") << " | " << c << " | " << spec_files::limit_text(r)
            << " | " << r.unit << " | " << a.figure(r) << " | " << a.margin_text(r) << " | no value | - |\n";
        lost.push_back("- " + r.name + " at " + c + ": " + a.figure(r) + " at " + n + ", no value at " + w + ": " +
                       no_value.at(r.name).at(c));
        continue;
      }
      const Cell& b = wire.at(r.name).at(c);
      out << "| " << r.name << (r.stretch ? " (stretch)" : "") << " | " << c << " | " << spec_files::limit_text(r)
          << " | " << r.unit << " | " << a.figure(r) << " | " << a.margin_text(r) << " | " << b.figure(r) << " | "
          << b.margin_text(r) << " |\n";
      std::string line = "- " + r.name + " at " + c + ": " + a.figure(r) + " at " + n + ", " + b.figure(r) + " at " + w +
                         " (limit " + spec_files::limit_text(r) + (r.unit.empty() ? "" : " " + r.unit) + ")";
      if (a.met(r) && !b.met(r)) broken.push_back(line);
      if (!a.met(r) && !b.met(r)) both.push_back(line);
      if (!a.met(r) && b.met(r)) mended.push_back(line);
    }
  }
  if (std::string e = errors.str(); !e.empty()) throw std::runtime_error(e.substr(0, e.size() - 1));

  auto list = [](const std::vector<std::string>& lines) {
    std::string s;
    for (const auto& l : lines) s += l + "\n";
    return lines.empty() ? std::string("- none\n") : s;
  };
  std::string corner_list;
  for (const auto& c : corners) corner_list += (corner_list.empty() ? "" : ", ") + c;
  std::ostringstream doc;
  if (o.trial)
    doc << "# TRIAL of the wire-load table (part of the benches and corners; not the margin table)\n\n";
  else
    doc << "# Wire loads: every row at " << n << " and " << w << "\n\n";
  doc << "<!-- Generated by doc/gen/wire_loads.cpp (make wires) from two runs' values.csv; do not edit. -->\n\n";
  if (o.trial)
    doc << "A trial of the path from two runs to the table on the benches and corners named below; the rows no run "
           "measured are listed at the end. The margin table of every bench is made by `make wires`.\n\n";
  doc << "ASAP7 draws no analog layout, so the layout step is this study: every local net carries the wire load "
         "cwire, "
      << n << " at every corner of the limits file, and here every row is run again by signoff with every such "
      << "load at " << w << ", judged by the same command on the same rows. Corners: " << corner_list << ".\n\n"
      << "- At " << n << ": " << o.normal_run << "\n"
      << "- At " << w << ": " << o.wire_run << "\n\n"
      << "Margin is a share of the limit. A row with a maximum only: (max - figure) / |max|. A row with a minimum "
         "only: (figure - min) / |min|. A row with both: the distance to the nearer bound over half the window, "
         "min(figure - min, max - figure) / ((max - min) / 2), so 100% is the window's centre and 0 either bound. "
         "Where the limit is 0 no share exists: the margin is the distance itself, max - figure or figure - min, "
         "in the row's unit, marked (absolute). A negative margin is a miss, and the figure is marked \"miss\". A "
         "row with samples (mismatch seeds) prints the span of its figures and the margin of its worst sample. A "
         "row with no limit prints \"no limit\"; a stretch row is printed but gates nothing. This table compares "
         "each figure with its limit; the verdicts are signoff's, in the runs' logs.\n\n"
      << out.str() << "\n## Rows that hold at " << n << " and fail at " << w << "\n\n"
      << list(broken) << "\n## Rows that fail at both loads\n\n"
      << list(both) << "\n## Rows that fail at " << n << " and hold at " << w << "\n\n"
      << list(mended) << "\n## Rows with no value at " << w << "\n\n"
      << "A run that gives no value fails; each is listed with signoff's reason, and whether the row holds there is "
         "not known.\n\n"
      << list(lost) << "\n## Rows that neither run measured\n\n"
      << (unmeasured.str().empty() ? "- none\n" : unmeasured.str());
  if (!unheld.str().empty()) doc << "\n## Rows held at none of this table's corners\n\n" << unheld.str();
  return doc.str();
}

}  // namespace wire_loads
