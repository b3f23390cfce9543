// Tests of the analog area estimate
#include "area.hpp"
#include "measure.hpp"

#include <cmath>
#include <iostream>

using namespace sealock;

namespace {
int passed = 0, failed = 0;
void check(bool ok, const std::string& name) {
  std::cout << (ok ? "pass " : "FAIL ") << name << std::endl;
  (ok ? passed : failed)++;
}
bool near(double a, double b, double tol) { return std::fabs(a - b) <= tol * std::fabs(b); }
}  // namespace

int main() {
  // One 4-fin device of 20 nm: (4 x 27 + 27) nm x (20 + 54) nm = 0.00999 um2
  auto a = estimate_area(".subckt one A B\nN1 A B 0 0 nmos_lvt l=20n nfin=4\nCw A 0 {cwire}\n.ends one\n");
  check(a.count("one") && a["one"].devices == 1, "one device counted, the wire load left out");
  check(near(a["one"].transistors_um2, 0.135 * 0.074, 1e-9), "a 4-fin device has the known area");
  check(a["one"].capacitors_um2 == 0, "a {cwire} capacitor adds no area");

  // m doubles it; a second cell is kept apart
  auto b = estimate_area(".subckt x A\nN1 A A 0 0 nmos_lvt l=20n nfin=4 m=2\n.ends\n.subckt y A\nN1 A A 0 0 nmos_lvt l=20n nfin=4\n.ends\n");
  check(near(b["x"].transistors_um2, 2 * b["y"].transistors_um2, 1e-12), "m=2 doubles the area, cells apart");

  // 600 fF at 2 fF/um2 is 300 um2; 16.02 kohm at 1 kohm/sq and 0.02 um2/sq is 0.3204 um2
  auto c = estimate_area(".subckt z A\nC1 A 0 {600f*cscale}\nR1 A 0 {16.02k*rscale}\nR2 A 0 1.5381meg\n.ends\n");
  check(near(c["z"].capacitors_um2, 300, 1e-9), "600 fF gives 300 um2");
  check(near(c["z"].resistors_um2, 0.3204 + 30.762, 1e-9), "resistors by their squares, meg read as 1e6");

  // A device with no nfin, or a value it cannot read, fails
  bool threw = false;
  try { estimate_area(".subckt w A\nN1 A A 0 0 nmos_lvt l=20n\n.ends\n"); } catch (const MeasureError&) { threw = true; }
  check(threw, "a device with no nfin fails");
  threw = false;
  try { estimate_area(".subckt w A\nC1 A 0 {600f*vdd}\n.ends\n"); } catch (const MeasureError&) { threw = true; }
  check(threw, "a value scaled by anything but rscale or cscale fails");
  threw = false;
  try { estimate_area(".subckt w A\nR1 A 0 lots\n.ends\n"); } catch (const MeasureError&) { threw = true; }
  check(threw, "a garbled value fails");

  std::cout << passed << " passed, " << failed << " failed\n";
  return failed == 0 ? 0 : 1;
}
