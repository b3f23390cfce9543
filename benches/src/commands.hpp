// The bench commands of sealock-bench, one source file each
#pragma once

#include "bench.hpp"

#include <string>
#include <vector>

namespace sealock {

int run_blocks(const Setup& s);        // blocks.cpp
int run_loop(const Setup& s, const std::vector<std::string>& params);  // loop.cpp
int run_tune(const Setup& s);          // tune.cpp
int run_tuning_table(const Setup& s);  // tune.cpp
int run_logic(const Setup& s);         // logic.cpp
int run_model_bench(const Setup& s);   // loop_model.cpp
int run_loop_model(const Setup& s);    // loop_replay.cpp
int run_supply(const Setup& s);        // supply.cpp
int run_chain_blocks(const Setup& s);  // chain.cpp
int run_align(const Setup& s);         // align.cpp
int run_hold(const Setup& s);          // hold.cpp
int run_glitch(const Setup& s);        // glitch.cpp
int run_sampler_mm(const Setup& s);    // sampler_mm.cpp
int run_buffer_mm(const Setup& s);     // buffer_mm.cpp
int run_noise(const Setup& s);         // noise.cpp
int run_block(const Setup& s, const std::string& deck, const std::vector<std::string>& params);  // block.cpp
int run_div(const Setup& s, const std::vector<std::string>& params);  // div.cpp

}  // namespace sealock
