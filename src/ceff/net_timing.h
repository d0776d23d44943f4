// One net timed from its driving cell's arc: the checks, the pi, Ceff and every sink
#pragma once

#include <string>
#include <vector>

#include "ceff/delay_report.h"
#include "ceff/driver_arc.h"
#include "liberty/header.h"
#include "rctree/rctree.h"

namespace ubtau::ceff {

// What drives the full tree after the Ceff iteration
enum class DriverKind { stage, thevenin };
DriverKind driverKindFromName(const std::string& name);  // "stage" or "thevenin"
std::string driverKindName(DriverKind kind);

struct NetTimingRequest {
  std::vector<std::string> libertyPaths;  // the driving cell's and the load cells'
  std::string relatedPin, outputPin;
  Edge edge = Edge::rise;
  double slew = 0;  // in the time unit of the driving cell's Liberty, as the command line gives it
  DriverKind driver = DriverKind::stage;
  std::string stagePath;  // default CELL.stage beside the driving cell's Liberty
  std::string corner;     // default the name of that Liberty's folder
  std::string sideState;  // one held state of the stage file alone; default every held state
  int iterationLimit = 50;
};

struct NetTiming {
  DelayReport report;    // SI
  liberty::Units units;  // of the driving cell's Liberty, for writing the report
};

// The driver pin of the net; a net without one, or driven by a port, is refused
const rctree::Pin& drivingPin(const rctree::RcTree& tree);

// A driver pin that is not the arc's output, a cell that no Liberty or more
// than one holds, a missing arc, thresholds other than 50% and 20-80% with
// no derate, a stage file of another corner, supply or timing type, and a
// lookup off the tables are refused with std::invalid_argument or the
// reader's own error.
NetTiming timeNet(const rctree::RcTree& tree, const NetTimingRequest& request);
NetTiming timeNet(const std::string& spefPath, const NetTimingRequest& request);

// The arc as the driving cell's Liberty gives it: the output edges that have
// a delay table, with the timing_type and timing_sense of their groups
struct ArcKind {
  std::string cell;
  std::vector<Edge> edges;
  std::string timingType, timingSense;  // timingSense is empty when not given
};
ArcKind describeArc(const rctree::RcTree& tree, const std::vector<std::string>& libertyPaths,
                    const std::string& relatedPin, const std::string& outputPin);

}  // namespace ubtau::ceff
