// ngspice runs and netlists
#include "spice.hpp"
#include "measure.hpp"

#include <sys/wait.h>
#include <unistd.h>

#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

namespace sealock {

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw MeasureError("cannot read " + path);
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

void write_text(const std::string& path, const std::string& text) {
  std::ofstream out(path);
  if (!out) throw MeasureError("cannot write " + path);
  out << text;
}

std::string env_or(const char* name, const std::string& fallback) {
  const char* v = std::getenv(name);
  return v && *v ? std::string(v) : fallback;
}

static std::string trim(const std::string& s) {
  size_t a = s.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  size_t b = s.find_last_not_of(" \t\r");
  return s.substr(a, b - a + 1);
}

// Read [[corner]] tables: name, process, vdd, temp and the params inline table
std::vector<Corner> read_corners(const std::string& limits_path) {
  std::istringstream in(read_text(limits_path));
  std::vector<Corner> corners;
  std::string line;
  bool inside = false;
  std::regex key_value(R"(^(\w+)\s*=\s*(.+)$)");
  std::regex param(R"((\w+)\s*=\s*([-+0-9.eE]+))");
  while (std::getline(in, line)) {
    line = trim(line);
    if (line.empty() || line[0] == '#') continue;
    if (line[0] == '[') {
      inside = line == "[[corner]]";
      if (inside) corners.emplace_back();
      continue;
    }
    if (!inside) continue;
    std::smatch m;
    if (!std::regex_match(line, m, key_value)) throw MeasureError("unreadable corner line: " + line);
    std::string key = m[1], value = trim(m[2]);
    auto unquote = [](std::string v) { return v.size() >= 2 && v.front() == '"' ? v.substr(1, v.size() - 2) : v; };
    Corner& c = corners.back();
    if (key == "name") c.name = unquote(value);
    else if (key == "process") c.process = unquote(value);
    else if (key == "vdd") c.vdd = std::stod(value);
    else if (key == "temp") c.temp = std::stod(value);
    else if (key == "params") {
      for (std::sregex_iterator it(value.begin(), value.end(), param), end; it != end; ++it) {
        std::string k = (*it)[1];
        double v = std::stod((*it)[2]);
        if (k == "rscale") c.rscale = v;
        else if (k == "cscale") c.cscale = v;
        else if (k == "cwire") c.cwire = v;
        else throw MeasureError("unknown corner parameter " + k);
      }
    } else {
      throw MeasureError("unknown corner key " + key);
    }
  }
  if (corners.empty()) throw MeasureError("no corner in " + limits_path);
  return corners;
}

std::string corner_header(const Corner& c, const std::string& pdk_root) {
  std::string process = c.process;
  for (auto& ch : process) ch = static_cast<char>(std::toupper(ch));
  std::ostringstream h;
  h << "* " << c.name << "\n"
    << ".include " << pdk_root << "/asap7/models/ngspice/7nm_" << process << ".pm\n"
    << ".option seed=1\n"
    << ".temp " << c.temp << "\n"
    << ".param vdd=" << c.vdd << "\n"
    << ".param rscale=" << c.rscale << "\n"
    << ".param cscale=" << c.cscale << "\n"
    << ".param cwire=" << c.cwire << "\n";
  return h.str();
}

std::map<std::string, CellInfo> scan_cells(const std::string& text) {
  std::map<std::string, CellInfo> cells;
  std::istringstream in(text);
  std::string line, current;
  while (std::getline(in, line)) {
    std::string t = trim(line);
    if (t.empty() || t[0] == '*' || t[0] == '+') continue;
    std::string lower = t;
    for (auto& ch : lower) ch = static_cast<char>(std::tolower(ch));
    if (lower.rfind(".subckt", 0) == 0) {
      std::istringstream f(t);
      std::string kw;
      f >> kw >> current;
      cells[current];
      continue;
    }
    if (lower.rfind(".ends", 0) == 0) {
      current.clear();
      continue;
    }
    if (current.empty() || t[0] == '.') continue;
    char kind = static_cast<char>(std::tolower(t[0]));
    if (kind == 'n' || kind == 'm') cells[current].transistors++;
    else if (kind != 'r' && kind != 'c' && kind != 'x') cells[current].foreign.push_back(t.substr(0, 40));
  }
  return cells;
}

// Copy a kit cell and the parasitic subcircuits it calls
std::string kit_cell(const std::string& kit_netlist, const std::string& cell) {
  static std::map<std::string, std::map<std::string, std::string>> cache;
  auto& subckts = cache[kit_netlist];
  if (subckts.empty()) {
    std::istringstream in(read_text(kit_netlist));
    std::string line, name, body;
    while (std::getline(in, line)) {
      std::string t = trim(line);
      if (t.rfind(".subckt ", 0) == 0) {
        std::istringstream f(t);
        std::string kw;
        f >> kw >> name;
        body.clear();
      }
      if (name.empty() || t.empty() || t[0] == '*') continue;
      size_t dollar = t.find(" $");
      if (dollar != std::string::npos) t = t.substr(0, dollar);

      // The OSDI model takes fins, not a width, and wants names starting with N
      if (t[0] == 'M' || t[0] == 'm') {
        t = std::regex_replace("N" + t, std::regex(R"( [Ww]=\S+)"), "");
      }
      body += t + "\n";
      if (t.rfind(".ends", 0) == 0) {
        subckts[name] = body;
        name.clear();
      }
    }
  }

  // Walk the instances: an X line's last field, after continuation lines, names its subcircuit
  std::vector<std::string> order, pending = {cell};
  std::map<std::string, bool> seen;
  while (!pending.empty()) {
    std::string current = pending.back();
    pending.pop_back();
    if (seen[current]) continue;
    seen[current] = true;
    auto it = subckts.find(current);
    if (it == subckts.end()) throw MeasureError("kit cell " + current + " not found in " + kit_netlist);
    order.push_back(current);
    std::istringstream body(it->second);
    std::string line, joined;
    auto flush = [&] {
      if (!joined.empty() && (joined[0] == 'x' || joined[0] == 'X')) {
        std::istringstream f(joined);
        std::string field, last;
        while (f >> field) last = field;
        pending.push_back(last);
      }
      joined.clear();
    };
    while (std::getline(body, line)) {
      if (!line.empty() && line[0] == '+') joined += " " + line.substr(1);
      else {
        flush();
        joined = line;
      }
    }
    flush();
  }
  std::string out;
  for (auto i = order.rbegin(); i != order.rend(); ++i) out += subckts[*i];
  return out;
}

RunResult run_ngspice(const std::string& folder, const std::string& deck, bool require_marker) {
  std::string base = deck.substr(deck.find_last_of('/') + 1);
  std::string log_path = folder + "/" + base + ".log";
  // Flush first, or the child's freopen writes the parent's buffered lines a second time
  std::cout.flush();
  std::fflush(stdout);
  pid_t pid = fork();
  if (pid < 0) throw MeasureError("fork failed");
  if (pid == 0) {
    if (chdir(folder.c_str()) != 0) _exit(127);
    if (!freopen((base + ".out").c_str(), "w", stdout) || !freopen((base + ".out").c_str(), "a", stderr)) _exit(127);
    execlp("ngspice", "ngspice", "-b", "-o", (base + ".log").c_str(), deck.c_str(), static_cast<char*>(nullptr));
    _exit(127);
  }
  int status = 0;
  waitpid(pid, &status, 0);
  RunResult r;
  r.log = read_text(log_path);
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw MeasureError("ngspice failed on " + folder + "/" + deck + " (see its log)");
  if (require_marker && r.log.find("sealock_deck_done") == std::string::npos)
    throw MeasureError("ngspice stopped before the end of " + folder + "/" + deck);

  // Accept only the deck's own figures; any error or failed measure voids the run
  std::istringstream in(r.log);
  std::string line;
  std::regex figure(R"(^\s*(\w+)\s+=\s+([-+0-9.eE]+)\s*$)");
  while (std::getline(in, line)) {
    std::string lower = line;
    for (auto& ch : lower) ch = static_cast<char>(std::tolower(ch));
    // A block deck that counts edges probes with measures that may miss; it reports its own misses
    bool probing = !require_marker && (lower.find("error: measure") != std::string::npos ||
                                       (lower.find("meas") != std::string::npos && lower.find("failed!") != std::string::npos));

    // A figure line is the deck's own, whatever its name says (ptc_failed = 0)
    std::smatch m;
    if (std::regex_match(line, m, figure)) {
      r.figures[m[1]] = std::stod(m[2]);
      continue;
    }

    // The operating point's gmin stepping may give way to source stepping; a run that then fails stops early
    bool stepping = lower.rfind("warning:", 0) == 0 && lower.find("gmin stepping failed") != std::string::npos;
    if (stepping) continue;
    if (!probing && (lower.find("error") != std::string::npos || lower.find("failed") != std::string::npos ||
                     lower.find("timestep too small") != std::string::npos))
      throw MeasureError("ngspice reported '" + trim(line) + "' in " + folder + "/" + deck);
  }
  if (!require_marker && r.figures.empty()) throw MeasureError("no figure printed by " + folder + "/" + deck);
  return r;
}

}  // namespace sealock
