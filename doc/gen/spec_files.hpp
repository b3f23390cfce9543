// spec_files: what the table generators read, shared by corner_table.cpp and wire_loads.cpp.
//   the limits file: its [[corner]] blocks (name and params) and [[spec]] rows (name, min, max, unit, about,
//     figure, stretch, corners);
//   signoff's spec/values.csv: row,where,value,unit,netlist, where 'where' is a corner, with the --at settings
//     of the run appended after a space ("tt cwire=3e-16").
// Any line that does not parse throws std::runtime_error naming the file and the line.
#pragma once

#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace spec_files {

struct Row {
  std::string name, unit, about;
  bool has_min = false, has_max = false, stretch = false;
  double min = 0, max = 0;
  std::vector<std::string> corners;  // empty: every corner
  std::string bench, figure;         // from figure = "bench.figure"
};

struct Corner {
  std::string name;
  std::map<std::string, double> params;  // params = { rscale = 1.0, cwire = 0.15e-15 }
};

struct Limits {
  std::vector<Corner> corners;
  std::vector<Row> rows;
};

// One line of values.csv
struct Value {
  std::string row, where;
  double value = 0;
};

inline std::string trim(const std::string& s) {
  size_t a = s.find_first_not_of(" \t\r"), b = s.find_last_not_of(" \t\r");
  return a == std::string::npos ? "" : s.substr(a, b - a + 1);
}

inline std::string unquote(const std::string& s) {
  std::string t = trim(s);
  if (t.size() >= 2 && t.front() == '"' && t.back() == '"') return t.substr(1, t.size() - 2);
  return t;
}

inline double number(const std::string& s, const std::string& where) {
  char* end = nullptr;
  std::string t = trim(s);
  double v = std::strtod(t.c_str(), &end);
  if (t.empty() || *end != '\0') throw std::runtime_error("not a number in " + where + ": '" + s + "'");
  return v;
}

// The [[corner]] and [[spec]] blocks of the limits file; other tables are passed over
inline Limits read_limits(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  Limits limits;
  enum { other, spec, corner } block = other;
  std::string line;
  while (std::getline(in, line)) {
    std::string t = trim(line);
    if (t.empty() || t[0] == '#') continue;
    if (t[0] == '[') {
      block = t == "[[spec]]" ? spec : t == "[[corner]]" ? corner : other;
      if (block == spec) limits.rows.emplace_back();
      if (block == corner) limits.corners.emplace_back();
      continue;
    }
    if (block == other) continue;
    size_t eq = t.find('=');
    if (eq == std::string::npos) throw std::runtime_error("unparsed line in " + path + ": " + t);
    std::string key = trim(t.substr(0, eq)), value = trim(t.substr(eq + 1));
    if (block == corner) {
      Corner& c = limits.corners.back();
      if (key == "name") c.name = unquote(value);
      else if (key == "params") {
        if (value.size() < 2 || value.front() != '{' || value.back() != '}')
          throw std::runtime_error("unparsed params in " + path + ": " + value);
        std::stringstream ss(value.substr(1, value.size() - 2));
        std::string pair;
        while (std::getline(ss, pair, ',')) {
          size_t e = pair.find('=');
          if (e == std::string::npos) throw std::runtime_error("unparsed params in " + path + ": " + value);
          c.params[trim(pair.substr(0, e))] = number(pair.substr(e + 1), path);
        }
      }
      continue;
    }
    Row& r = limits.rows.back();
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
  for (const Row& r : limits.rows)
    if (r.name.empty()) throw std::runtime_error("a [[spec]] block without a name in " + path);
  for (const Corner& c : limits.corners)
    if (c.name.empty()) throw std::runtime_error("a [[corner]] block without a name in " + path);
  return limits;
}

// The [[spec]] rows of a further file, the project's own rows beside the specification's (its configuration,
// whose other blocks are passed over), added to limits; a row named in both, or a [[corner]] there, fails
inline void add_rows(Limits& limits, const std::string& path) {
  Limits more = read_limits(path);
  if (!more.corners.empty()) throw std::runtime_error("a [[corner]] block in the rows file " + path);
  for (const Row& r : more.rows) {
    for (const Row& k : limits.rows)
      if (k.name == r.name) throw std::runtime_error("row " + r.name + " is in " + path + " and in the limits file");
    limits.rows.push_back(r);
  }
}

// Every line of a values.csv, in order; the header must be signoff's, every line its five columns
inline std::vector<Value> read_values(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::string line;
  if (!std::getline(in, line) || trim(line) != "row,where,value,unit,netlist")
    throw std::runtime_error("no values.csv header in " + path);
  std::vector<Value> values;
  while (std::getline(in, line)) {
    if (trim(line).empty()) continue;
    std::vector<std::string> f;
    std::stringstream ss(line);
    std::string cell;
    while (std::getline(ss, cell, ',')) f.push_back(cell);
    if (!line.empty() && line.back() == ',') f.push_back("");
    if (f.size() != 5 || trim(f[0]).empty() || trim(f[1]).empty())
      throw std::runtime_error("unparsed line in " + path + ": " + line);
    values.push_back({trim(f[0]), trim(f[1]), number(f[2], path)});
  }
  return values;
}

// The corner of a 'where' is its first word; the rest are the run's --at settings
inline std::string where_corner(const std::string& where) { return where.substr(0, where.find(' ')); }

inline std::string format(double v) {
  std::ostringstream o;
  o << std::setprecision(4) << v;
  return o.str();
}

inline std::string limit_text(const Row& r) {
  if (r.has_min && r.has_max) return format(r.min) + " to " + format(r.max);
  if (r.has_min) return "at least " + format(r.min);
  if (r.has_max) return "at most " + format(r.max);
  return "none";
}

}  // namespace spec_files
