// The logic bench's case list and checks
#pragma once

#include "fit.hpp"
#include "model.hpp"

#include <map>
#include <string>
#include <vector>

namespace sealock {

// One line of the case list: NAME KIND key=value ...
struct LogicCase {
  std::string name, kind;
  std::map<std::string, std::string> values;
  int line = 0;

  // A value by key: throws when it is missing or not a number (hex with 0x)
  double number(const std::string& key) const;
  double number(const std::string& key, double fallback) const;
  std::string text(const std::string& key, const std::string& fallback) const;
};

extern const std::vector<std::string> kLogicKinds;

// Throws MeasureError on an unparsed line, an unknown kind, a repeated name or key, or an empty list
std::vector<LogicCase> parse_logic_cases(const std::string& text, const std::string& where);
std::vector<LogicCase> read_logic_cases(const std::string& path);

// The listed misses: NAME reason..., one a line (# comments). A case that fails and is listed counts as a
// listed miss, not a failure; a listed name that is not a case, a line without a reason or a repeated name
// throws MeasureError
std::map<std::string, std::string> parse_logic_misses(const std::string& text, const std::string& where,
                                                      const std::vector<LogicCase>& cases);

// The figure a simulator log prints as `name = N`, exactly once and after its done marker's run;
// throws when the log lacks the marker or the figure, or holds it twice or garbled
int log_count(const std::string& log, const std::string& name, const std::string& done_marker);

// The fit with every frequency of its tuning table times factor
CornerFit scaled_fit(const CornerFit& fit, double factor);

// What every run must hold, cycle by cycle: a code that moves outside a one-LSB tracking step moves
// under RETAIN, injection is on only from injection settling through tracking, fail holds injection
// off and RETAIN high, FILT is high only while tracking in lock, and with the filter in the trim steps
// at most once in two filter time constants
std::vector<std::string> sequence_errors(const ModelRun& run);

// Lock at the end of a run: sl_ctrl's flag, no fail, and the model's own lock test at n over the
// last 16 cycles
std::vector<std::string> lock_errors(const ModelRun& run, int n);

}  // namespace sealock
