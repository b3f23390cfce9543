// The bench commands of sealock-bench, one source file each
#pragma once

#include "bench.hpp"

#include <string>
#include <vector>

namespace sealock {

int run_loop(const Setup& s);          // loop.cpp
int run_tune(const Setup& s);          // tune.cpp
int run_tuning_table(const Setup& s);  // tune.cpp
int run_noise(const Setup& s);         // noise.cpp
int run_block(const Setup& s, const std::string& deck, const std::vector<std::string>& params);  // block.cpp

}  // namespace sealock
