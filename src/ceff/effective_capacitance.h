// Effective capacitance of a driver arc into a pi, from the arc's own NLDM tables
#pragma once

#include <stdexcept>
#include <string>

#include "ceff/driver_arc.h"
#include "pi/pi_model.h"

namespace ubtau::ceff {

// A ramp behind a resistance into a lumped capacitor, placed so that its
// output crosses the delay share at `delay` (s after the input's threshold)
// and passes between the slew shares in `transition` s. A ramp behind a
// resistance is never faster than a step, so where a step behind the
// resistance is already slower than `transition`, the resistance is limited
// to what a step needs and the fit is that step.
struct RampFit {
  double resistance = 0;  // ohm
  double start = 0;       // s, from the input's threshold
  double duration = 0;    // s, 0 to 100%
  bool limited = false;
};

struct Shares {
  double low = 0.2, middle = 0.5, high = 0.8;
};

RampFit fitRamp(double resistance, double capacitance, double delay, double transition, const Shares& shares);

// ln 2 times the change of the table's delay over 1 fF of load at the
// given capacitance, the way OpenSTA's DMP calculator takes it. The step
// lies above the capacitance, or below it at the last index.
double driverResistance(const DriverArc& arc, double inputSlew, double capacitance);

struct CeffOptions {
  int iterationLimit = 50;
  double tolerance = 1e-4;  // relative move of Ceff that ends the iteration
  double damping = 0.5;     // share of the charge-matched step on the first iteration
  double largestGain = 4;   // largest multiple of that step taken by the secant
};

struct CeffResult {
  double ceff = 0;             // F
  double delay = 0, slew = 0;  // s, the tables at Ceff (slew as Liberty writes it)
  double tableResistance = 0;  // ohm, before the step bound
  RampFit ramp;
  int iterations = 0;
};

// Raised after the last iteration, with its values in the message
class NotConverged : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Ceff starts at the pi's total. Each iteration looks the delay and slew up
// at Ceff, fits the ramp, and moves Ceff towards the capacitance that holds,
// at its 50% point, the charge that the same source pushed into the pi by
// the pi's own 50% point: by the damping share first, then by the secant's
// share, up to largestGain times the whole step.
// A lookup outside the tables' grid is refused (liberty::OutOfGrid).
CeffResult effectiveCapacitance(const DriverArc& arc, const pi::PiModel& pi, double inputSlew,
                                const CeffOptions& options = {});

Shares sharesOf(const DriverArc& arc);

// The move from previous to next is below tolerance times previous
bool converged(double previous, double next, double tolerance);

}  // namespace ubtau::ceff
