// Sink timing: the driver's ramp behind Rd into the full tree, in ubtau's transient solver
#pragma once

#include <vector>

#include "ceff/delay_report.h"
#include "ceff/driver_arc.h"
#include "ceff/effective_capacitance.h"
#include "rctree/rctree.h"

namespace ubtau::ceff {

// The tree carries the wire and every load pin's capacitance. Each load pin
// gets its delay from the input's 50% point (the ramp starts at
// driver.ramp.start) and its 20-80 slew, both as shares of the output's swing.
std::vector<SinkTiming> timeSinks(const rctree::RcTree& tree, const RampFit& driver, Edge edge);

}  // namespace ubtau::ceff
