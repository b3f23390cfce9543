// Shared parts of the bench driver
#include "bench.hpp"

#include <sys/resource.h>
#include <sys/stat.h>
#include <unistd.h>

#include <atomic>
#include <cstdio>
#include <cctype>
#include <chrono>
#include <fstream>
#include <iostream>
#include <sstream>
#include <thread>

namespace sealock {

const std::vector<std::string> kCells = {"sl_bias", "sl_trimdac", "sl_fsdac", "sl_ring",
                                         "sl_inj",  "sl_div",     "sl_sampler", "sl_retain"};
const char* kKitNetlist = "/asap7/netlist/asap7sc7p5t_28_R.sp";

void progress(const std::string& text) { std::cerr << "sealock-bench: " << text << std::endl; }

RunResult run_ngspice_relayed(const std::string& folder, const std::string& deck) {
  const std::string marker = "sealock_progress:";
  std::string log_path = folder + "/" + deck.substr(deck.find_last_of('/') + 1) + ".log";
  // Drop an older run's log, or its lines would be relayed as this run's
  std::remove(log_path.c_str());
  std::atomic<bool> done{false};
  std::thread watcher([&] {
    std::streamoff read = 0;
    std::string partial;
    auto poll = [&] {
      std::ifstream in(log_path, std::ios::binary);
      if (!in) return;
      in.seekg(0, std::ios::end);
      std::streamoff size = in.tellg();
      if (size <= read) return;
      in.seekg(read);
      std::string chunk(static_cast<size_t>(size - read), '\0');
      in.read(&chunk[0], size - read);
      read = size;
      partial += chunk;
      size_t end;
      while ((end = partial.find('\n')) != std::string::npos) {
        std::string line = partial.substr(0, end);
        partial.erase(0, end + 1);
        size_t at = line.find(marker);
        if (at != std::string::npos) progress(line.substr(at + marker.size() + (line.size() > at + marker.size() ? 1 : 0)));
      }
    };
    // Poll every two seconds; a last poll after the run ends catches the final lines
    while (!done) {
      for (int i = 0; i < 20 && !done; ++i) std::this_thread::sleep_for(std::chrono::milliseconds(100));
      poll();
    }
  });
  try {
    RunResult r = run_ngspice(folder, deck);
    done = true;
    watcher.join();
    return r;
  } catch (...) {
    done = true;
    watcher.join();
    throw;
  }
}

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

void check_cells(const Setup& s, const std::string& text, const std::vector<std::string>& list) {
  auto cells = scan_cells(text);
  bool bad = false;
  for (const auto& cell : list) {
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
  if (bad) throw MeasureError("the netlist does not hold the bench's transistor cells");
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

double header_vdd(const std::string& header) {
  std::istringstream in(header);
  std::string line;
  while (std::getline(in, line))
    if (line.rfind(".param vdd=", 0) == 0) return std::stod(line.substr(11));
  throw MeasureError("the corner header sets no vdd");
}

Setup make_setup(int argc, char** argv, int first, std::vector<std::string>* params) {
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

}  // namespace sealock
