// Analog area estimated from device sizes: nothing analog is drawn on ASAP7
#pragma once

#include <map>
#include <string>

namespace sealock {

struct AreaEstimate {
  double transistors_um2 = 0, resistors_um2 = 0, capacitors_um2 = 0;
  int devices = 0;
  double total_um2() const { return transistors_um2 + resistors_um2 + capacitors_um2; }
};

// Per leaf cell of a netlist: every N/M device, R and C (wire-load capacitors, {cwire}, left out);
// throws MeasureError on a device line whose size it cannot read
std::map<std::string, AreaEstimate> estimate_area(const std::string& netlist_text);

}  // namespace sealock
