// The SDF of one net, from the timing of its driving cell on each output edge
#pragma once

#include <optional>
#include <string>

#include "ceff/delay_report.h"
#include "sdf/sdf_writer.h"

namespace ubtau::sdf {

struct NetDelays {
  std::string design;                   // CELLTYPE of the design cell
  std::string driverPin;                // INSTANCE:PIN as the SPEF names it
  char delimiter = ':', divider = '/';  // of the SPEF
  std::string timingSense;              // of the Liberty arc
  double timeUnit = 1e-9;               // s, the Liberty's, written as the timescale
  std::optional<ceff::DelayReport> rise, fall;  // the output edges that the arc has
};

// The driving cell's IOPATH takes the driver pin's delay of each edge, and
// each load's INTERCONNECT its own delay less the driver pin's on the same
// run. Two edges that name other arcs or other loads are refused, and so is
// a net with neither edge.
DelayFile netDelayFile(const NetDelays& net);

}  // namespace ubtau::sdf
