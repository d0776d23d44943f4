// A saturated ramp behind a resistance, driving a lumped capacitor or a pi, in closed form
#pragma once

#include <vector>

#include "pi/pi_model.h"

namespace ubtau::ceff {

// The source rises from 0 to 1 between time 0 and `duration` (0 is a step)
// and reaches the load through `resistance`.
struct RampSource {
  double resistance = 0;  // ohm
  double duration = 0;    // s
};

// Voltages are shares of the swing, times are from the start of the ramp.
// A pi with zero resistance or zero far capacitor is one capacitor.
class RampResponse {
 public:
  RampResponse(const RampSource& source, const pi::PiModel& load);

  double pin(double time) const;     // at the driver pin
  double charge(double time) const;  // F, into the whole load, for a swing of one
  double source(double time) const;

  // First time the pin reaches the share (0 < share < 1)
  double pinCrossing(double share) const;

 private:
  // Each mode relaxes to the source with its own rate; the pin and the
  // charge are weighted sums of the modes, plus a share of the source
  // itself where the pin has no capacitance of its own.
  struct Mode {
    double rate;          // 1/s
    double pinWeight;
    double chargeWeight;  // F
  };
  double modeValue(double rate, double time) const;

  RampSource source_;
  std::vector<Mode> modes_;
  double pinDirect_ = 0;
};

}  // namespace ubtau::ceff
