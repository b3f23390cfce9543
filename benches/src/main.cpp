// sealock bench driver: one command a bench, each in its own source file
#include "commands.hpp"

#include <functional>
#include <iostream>
#include <map>

using namespace sealock;

int main(int argc, char** argv) {
  const std::map<std::string, std::function<int(const Setup&)>> commands = {
      {"logic", run_logic},
      {"align", run_align},
      {"hold", run_hold},
      {"glitch", run_glitch},
      {"blocks", run_blocks},
      {"noise", run_noise},
      {"tune", run_tune},
      {"tuning", run_tuning_table},
      {"model", run_model_bench},
      {"loop_model", run_loop_model},
      {"supply", run_supply},
      {"chain", run_chain_blocks},
      {"sampler_mm", run_sampler_mm},
      {"buffer_mm", run_buffer_mm},
  };
  std::string usage =
      "usage: sealock-bench COMMAND [--corner NAME] [--stand-in ring,inj,...] [--dir DIR]\n"
      "       sealock-bench block DECK [--corner NAME] [--param NAME=VALUE ...] [--dir DIR]\n"
      "       sealock-bench loop [--corner NAME] [--param n=10..18] [--param supply_step_mv=MV] [--dir DIR]\n"
      "       sealock-bench div [--corner NAME] [--param f_lo=HZ] [--param f_hi=HZ] [--dir DIR]\n"
      "commands:";
  for (const auto& [name, f] : commands) usage += " " + name;
  usage += " loop";
  if (argc < 2) {
    std::cerr << usage << "\n";
    return 2;
  }
  std::string command = argv[1];
  try {
    if (command == "block") {
      if (argc < 3) throw MeasureError("block needs a deck name");
      std::vector<std::string> params;
      Setup s = make_setup(argc, argv, 3, &params);
      return run_block(s, argv[2], params);
    }
    if (command == "loop") {
      std::vector<std::string> params;
      Setup s = make_setup(argc, argv, 2, &params);
      return run_loop(s, params);
    }
    if (command == "div") {
      std::vector<std::string> params;
      Setup s = make_setup(argc, argv, 2, &params);
      return run_div(s, params);
    }
    auto it = commands.find(command);
    if (it == commands.end()) {
      std::cerr << usage << "\n";
      return 2;
    }
    Setup s = make_setup(argc, argv, 2);
    return it->second(s);
  } catch (const std::exception& e) {
    std::cout << "sealock-bench failed: " << e.what() << "\n";
    return 1;
  }
}
