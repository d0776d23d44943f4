// Clear and preset pulses of a written library's min_pulse_width, run in every clock and data state
#pragma once

#include <set>
#include <string>
#include <utility>
#include <vector>

#include "liberty/liberty.h"

namespace ubtau::pulsebench {

// The min_pulse_width table of a clear or preset pin, in s: an active-low
// pin's pulse is its fall_constraint, an active-high pin's its
// rise_constraint.
struct PulseTable {
  std::string cell;
  std::string pin;
  std::vector<double> slews;
  std::vector<double> widths;
};

// Reads it from a written library. A missing cell, pin, group or table, a
// table that is not one-dimensional, or a width that is not a positive
// number is refused.
PulseTable readPulseTable(const liberty::Group& library, const std::string& cell, const std::string& pin,
                          bool activeLevel);

// One pulse of the table's width at one slew in one side state, and the
// level of each output before it and at the end of the run
struct PulseCase {
  std::string corner;
  std::string pin;
  size_t slewIndex = 0;
  double slew = 0, width = 0;  // s
  bool clock = false;          // the clock's level during the pulse
  std::string sideState;       // "CLK=1,D=0"
  std::vector<std::string> outputs;
  std::vector<bool> forced;  // each output's level while the pin is asserted
  std::vector<double> before, end;  // V
};

// Within `fraction` of the swing from the rail of `level`; a value that is
// not finite is not
bool nearRail(double voltage, bool level, double vdd, double fraction = 0.10);

// The case sets up right when every output starts at the level the pulse
// undoes; anything else is a broken case, which is an error, not a miss.
// It holds when every output ends at its forced level.
bool setUp(const PulseCase& pulse, double vdd);
bool holds(const PulseCase& pulse, double vdd);

// A case past its check stands in the pending list as
// misses:CELL/PIN/min-pulse-width-clk-high (or -clk-low); the key holds
// every corner, slew and data state run with that clock level.
std::string missKey(const std::string& cell, const std::string& pin, bool clock);
// The listed keys of that form for one cell; an unreadable list is an error
std::set<std::string> listedPulseMisses(const std::string& pendingPath, const std::string& cell);

}  // namespace ubtau::pulsebench
