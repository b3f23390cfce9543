// sealock-bench model: the loop model's figures from a corner fit
#include "commands.hpp"
#include "model.hpp"
#include "supply_step.hpp"

#include <sys/resource.h>

#include <functional>
#include <iostream>
#include <string>
#include <vector>

namespace sealock {

namespace {

// The model runs in this process, so its CPU time is the process's own
double own_cpu_minutes() {
  rusage usage{};
  getrusage(RUSAGE_SELF, &usage);
  return (usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec)) / 60.0;
}

}  // namespace

int run_model_bench(const Setup& s) {
  std::string path = env_or("SEALOCK_FIT", s.dir + "/fit.txt");
  progress("reading the fit " + path);
  CornerFit fit = read_fit(path);
  if (fit.corner != s.corner) throw MeasureError("the fit is for corner " + fit.corner + ", not " + s.corner);
  std::cout << "figures from the model, fit " << path << "\n";

  // Run every part, then fail if any failed
  int failures = 0;
  auto part = [&](const std::string& name, const std::function<void()>& f) {
    progress("model: " + name);
    try {
      f();
    } catch (const MeasureError& e) {
      std::cout << "model " << name << " failed: " << e.what() << "\n";
      ++failures;
    }
  };
  part("lock from reset, N = 10 to 18", [&] { model_lock_us(fit); });
  part("relock after a pause", [&] { model_relock_cycles(fit); });
  part("100,000 cycles settled with noise, and the nominal DJ", [&] { model_long_run(fit); });
  part("supply ripple, 5 mV at 20 MHz", [&] { model_sij_pp_ps(fit); });
  // Needs the chain's step response in the fit (the blocks bench's fit_supply_step.txt); fails without it
  part("supply steps of +20 and -20 mV", [&] { model_supply_steps(fit, std::cout); });
  for (double step : {20.0, -20.0}) {
    part((step > 0 ? "+" : "") + std::to_string(static_cast<int>(step)) + " ps REF step", [&] {
      Codes codes = nearest_codes(fit, kTarget);
      StepSetup setup;
      setup.band = codes.band;
      setup.trim = codes.trim;
      setup.step_ps = step;
      setup.aligned_start = true;
      setup.step_cycle = 24;
      setup.cycles = 64;
      if (step < 0) setup.suffix = "_m20";
      model_step_response(fit, setup);
    });
  }
  part("pull-in from 8 and 16 codes off", [&] {
    std::string trace = "# cycle, then trim and DIV minus strobe (ps) from -16, -8, +8 and +16 codes off\n";
    std::vector<OffsetRun> runs;
    for (int offset : {-16, -8, 8, 16}) runs.push_back(model_offset_run(fit, offset));
    for (size_t k = 0; k < runs[0].trim.size(); ++k) {
      trace += std::to_string(k);
      for (const auto& r : runs) trace += " " + std::to_string(r.trim[k]) + " " + std::to_string(r.phase_ps[k]);
      trace += "\n";
    }
    write_text(s.dir + "/model_pullin.txt", trace);
  });

  std::cout << "cpu_min = " << child_cpu_minutes() + own_cpu_minutes() << "\n";
  if (failures) throw MeasureError(std::to_string(failures) + " model parts failed");
  return 0;
}

}  // namespace sealock
