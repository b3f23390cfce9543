// corner_table: a Markdown table of the specification's rows, one column a corner or case, from the
// values.csv files that signoff writes (spec/values.csv: row,where,value,unit,netlist) and the limits file.
//
//   corner_table [--all-rows] LIMITS "RUN" FILE [FILE...]  > table.md
//
// Without --all-rows, a row that has no value in any file (its bench was not run) is left out.
// RUN names the run that made the files (command and commit); it heads the table. Columns follow the order in
// which the corners first appear. A row with no value at a corner prints "no value"; a value outside the row's
// limit is marked "miss"; a row that the limits file holds at named corners only prints "not held" elsewhere. Any line that does not parse stops the tool with a non-zero exit.
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct Row {
  std::string name, unit, about;
  bool has_min = false, has_max = false, stretch = false;
  double min = 0, max = 0;
  std::vector<std::string> corners;  // empty: every corner
  std::string bench, figure;         // from figure = "bench.figure"
};

std::string trim(const std::string& s) {
  size_t a = s.find_first_not_of(" \t\r"), b = s.find_last_not_of(" \t\r");
  return a == std::string::npos ? "" : s.substr(a, b - a + 1);
}

std::string unquote(const std::string& s) {
  std::string t = trim(s);
  if (t.size() >= 2 && t.front() == '"' && t.back() == '"') return t.substr(1, t.size() - 2);
  return t;
}

double number(const std::string& s, const std::string& where) {
  char* end = nullptr;
  std::string t = trim(s);
  double v = std::strtod(t.c_str(), &end);
  if (t.empty() || *end != '\0') throw std::runtime_error("not a number in " + where + ": '" + s + "'");
  return v;
}

// The [[spec]] blocks of the limits file: name, min, max, unit, about, stretch
std::vector<Row> read_limits(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::vector<Row> rows;
  bool in_spec = false;
  std::string line;
  while (std::getline(in, line)) {
    std::string t = trim(line);
    if (t.empty() || t[0] == '#') continue;
    if (t[0] == '[') {
      in_spec = t == "[[spec]]";
      if (in_spec) rows.emplace_back();
      continue;
    }
    if (!in_spec) continue;
    size_t eq = t.find('=');
    if (eq == std::string::npos) throw std::runtime_error("unparsed line in " + path + ": " + t);
    std::string key = trim(t.substr(0, eq)), value = trim(t.substr(eq + 1));
    Row& r = rows.back();
    if (key == "name") r.name = unquote(value);
    else if (key == "min") { r.has_min = true; r.min = number(value, path); }
    else if (key == "max") { r.has_max = true; r.max = number(value, path); }
    else if (key == "unit") r.unit = unquote(value);
    else if (key == "about") r.about = unquote(value);
    else if (key == "figure") {
      std::string f = unquote(value);
      size_t dot = f.find('.');
      if (dot == std::string::npos) throw std::runtime_error("unparsed figure in " + path + ": " + f);
      r.bench = f.substr(0, dot);
      r.figure = f.substr(dot + 1);
    }
    else if (key == "stretch") r.stretch = value == "true";
    else if (key == "corners") {
      if (value.size() < 2 || value.front() != '[' || value.back() != ']')
        throw std::runtime_error("unparsed corners in " + path + ": " + value);
      std::stringstream ss(value.substr(1, value.size() - 2));
      std::string c;
      while (std::getline(ss, c, ',')) r.corners.push_back(unquote(c));
    }
  }
  for (const Row& r : rows)
    if (r.name.empty()) throw std::runtime_error("a [[spec]] block without a name in " + path);
  return rows;
}

std::string format(double v) {
  std::ostringstream o;
  o << std::setprecision(4) << v;
  return o.str();
}

std::string limit_text(const Row& r) {
  if (r.has_min && r.has_max) return format(r.min) + " to " + format(r.max);
  if (r.has_min) return "at least " + format(r.min);
  if (r.has_max) return "at most " + format(r.max);
  return "none";
}

}  // namespace

int main(int argc, char** argv) {
  bool all_rows = argc > 1 && std::string(argv[1]) == "--all-rows";
  if (all_rows) {
    --argc;
    ++argv;
  }
  if (argc < 4) {
    std::cerr << "usage: corner_table [--all-rows] LIMITS RUN VALUES.csv [VALUES.csv...]\n";
    return 2;
  }
  try {
    std::vector<Row> rows = read_limits(argv[1]);
    std::map<std::string, std::map<std::string, double>> values;  // row -> where -> value (the worst sample)
    std::map<std::string, std::map<std::string, std::pair<double, double>>> spread;  // least and greatest
    std::vector<std::string> columns;
    for (int i = 3; i < argc; ++i) {
      std::string csv = argv[i];
      std::ifstream in(argv[i]);
      if (!in) throw std::runtime_error(std::string("cannot read ") + argv[i]);
      std::string line;
      if (!std::getline(in, line) || trim(line) != "row,where,value,unit,netlist")
        throw std::runtime_error(std::string("no values.csv header in ") + argv[i]);
      while (std::getline(in, line)) {
        if (trim(line).empty()) continue;
        std::vector<std::string> f;
        std::stringstream ss(line);
        std::string cell;
        while (std::getline(ss, cell, ',')) f.push_back(cell);
        if (f.size() < 3) throw std::runtime_error(std::string("unparsed line in ") + argv[i] + ": " + line);
        std::string where = f[1];
        bool known = false;
        for (const auto& c : columns) known = known || c == where;
        if (!known) columns.push_back(where);
        double v = number(f[2], argv[i]);
        auto found = spread[f[0]].find(where);
        if (found == spread[f[0]].end()) {
          spread[f[0]][where] = {v, v};
        } else {
          found->second.first = std::min(found->second.first, v);
          found->second.second = std::max(found->second.second, v);
        }
        values[f[0]][where] = v;
      }
    }
    for (const auto& [name, unused] : values) {
      bool known = false;
      for (const Row& r : rows) known = known || r.name == name;
      if (!known) throw std::runtime_error("row " + name + " is not in the limits file");
    }
    std::cout << "<!-- Generated by doc/gen/corner_table.cpp; do not edit. Run: " << argv[2] << " -->\n\n";
    std::cout << "| Row | Limit | Unit |";
    for (const auto& c : columns) std::cout << " " << c << " |";
    std::cout << "\n|---|---|---|";
    for (size_t i = 0; i < columns.size(); ++i) std::cout << "---|";
    std::cout << "\n";
    // A column's corner is the first word of its name (the case "ff_hot vdd=0.665" is held as ff_hot)
    auto holds = [](const Row& r, const std::string& column) {
      if (r.corners.empty()) return true;
      for (const auto& c : r.corners)
        if (column == c || column.rfind(c + " ", 0) == 0) return true;
      return false;
    };
    for (const Row& r : rows) {
      if (!all_rows && !values.count(r.name)) continue;
      std::cout << "| " << r.name << (r.stretch ? " (stretch)" : "") << " | " << limit_text(r) << " | " << r.unit
                << " |";
      for (const auto& c : columns) {
        if (!holds(r, c)) {
          std::cout << " not held |";
          continue;
        }
        auto it = values[r.name].find(c);
        double v = 0;
        if (it != values[r.name].end()) {
          // Mismatch rows hold many samples at a corner: the table prints their span and marks a miss when
          // either end is outside the limit
          auto [least, greatest] = spread[r.name][c];
          if (least != greatest) {
            bool miss = (r.has_min && least < r.min) || (r.has_max && greatest > r.max);
            std::cout << " " << format(least) << " to " << format(greatest) << (miss ? " miss" : "") << " |";
            continue;
          }
          v = it->second;
        } else {
          // signoff leaves a row out of values.csv when any of its runs gave no value: the table shows only
          // what the sign-off judged, so such a row reads "no value" at every corner
          std::cout << " no value |";
          continue;
        }
        bool miss = (r.has_min && v < r.min) || (r.has_max && v > r.max);
        std::cout << " " << format(v) << (miss ? " miss" : "") << " |";
      }
      std::cout << "\n";
    }
  } catch (const std::exception& e) {
    std::cerr << "corner_table: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
