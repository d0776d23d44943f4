// The side states whose waveform grids the .stage file holds for an arc
#pragma once

#include <string>
#include <vector>

namespace ubtau::charact {

// One side state's delay and slew at every grid point of an arc, row-major
// over slews, then loads, in s
struct StateTiming {
  std::string state;  // CLK=0,D=0
  std::vector<double> delays;
  std::vector<double> slews;
};

// Two slowest values agree when they are this close: the larger of an
// absolute step and a share of the slowest
constexpr double heldAbsoluteTolerance = 0.1e-12;
constexpr double heldShareTolerance = 0.0005;
double heldTolerance(double slowest);

// The states, given in the template's fixed order, whose slowest delay and
// slowest slew are each within heldTolerance of the slowest over all states
// at every grid point. The grid points are taken in order. Where the held
// states fall short of the delay (then of the slew), the first state in
// fixed order that is within the tolerance is added, so a near-tie adds
// nothing. The held states come back in fixed order. No states, a repeated
// state, grids of other sizes and a value that is not finite are refused.
std::vector<std::string> chooseHeldStates(const std::vector<StateTiming>& states);

}  // namespace ubtau::charact
