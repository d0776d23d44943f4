// Reduced SPEF: one *R_NET a net with the driving-point pi and the loads' Elmore delays
#pragma once

#include <istream>
#include <string>
#include <vector>

#include "pi/pi_model.h"
#include "rctree/rctree.h"
#include "spef/spef_writer.h"

namespace ubtau::spef {

struct ReducedLoad {
  std::string pin;    // INSTANCE:PIN or a port
  double elmore = 0;  // s
};

struct ReducedNet {
  std::string net;
  std::string driver;      // INSTANCE:PIN
  std::string driverCell;  // required, so a net driven by a port has no reduced form here
  pi::PiModel pi;
  std::vector<ReducedLoad> loads;
};

// The comment lines go right after the *SPEF line, each behind "// ".
// *T_UNIT is 1 PS; capacitance and resistance follow the style.
void writeReducedSpef(std::ostream& out, const std::vector<ReducedNet>& nets, const SpefStyle& style,
                      const std::vector<std::string>& comment = {});

// Every *R_NET in file order, values in SI. Refusals throw rctree::InputError
// with the file and line; a *D_NET is refused.
std::vector<ReducedNet> readReducedSpef(const std::string& path);
std::vector<ReducedNet> readReducedSpef(std::istream& in, const std::string& file);

}  // namespace ubtau::spef
