// Unit test checks
#pragma once

#include "measure.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <string>

namespace sealock_test {

inline int passed = 0, failed = 0;

inline void check(bool ok, const std::string& name) {
  std::cout << (ok ? "pass " : "FAIL ") << name << std::endl;
  (ok ? passed : failed)++;
}

inline bool near(double a, double b, double tol) { return std::fabs(a - b) <= tol; }

inline bool throws(const std::function<void()>& f) {
  try {
    f();
  } catch (const sealock::MeasureError&) {
    return true;
  }
  return false;
}

}  // namespace sealock_test
