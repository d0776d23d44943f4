// Delays and slews of the nodes, from their first crossings of the input's swing
#pragma once

#include <vector>

#include "sim/transient.h"

namespace ubtau::sim {

// The input's swing: from its value at time 0 to the value farthest from it.
// Every level is crossed first in that direction.
struct InputEdge {
  double from = 0, to = 0;  // V
  bool rising() const { return to > from; }
  double level(double share) const { return from + share * (to - from); }
};
InputEdge inputEdge(const Waveform& input);  // SolverError when the input never switches

// First time the waveform crosses the level in the edge's direction
double firstCrossing(const Waveform& input, const InputEdge& edge, double level);

struct NodeTiming {
  double delay = 0;     // s, 50% of the node from 50% of the input
  double slew2080 = 0;  // s
  double slew1090 = 0;  // s
};

// Watches the accepted steps; a crossing inside a step is placed on the
// polynomial through both ends and the earlier points since the latest corner
class CrossingFinder {
 public:
  CrossingFinder(const Network& network, std::vector<int> nodes);
  // For a run with a driven root: the levels are shares of the given swing
  // and delays are taken from the given time
  CrossingFinder(const Network& network, std::vector<int> nodes, const InputEdge& edge, double reference);

  bool observe(const StepView& step);  // false once every node has crossed every level
  std::vector<NodeTiming> timings() const;  // SolverError naming a node that never crossed

 private:
  static constexpr int levels = 5;  // 10, 20, 50, 80 and 90%
  const Network& network_;
  std::vector<int> nodes_;
  InputEdge edge_;
  double level_[levels];
  double inputMidpoint_;
  std::vector<double> crossing_;  // [node][level], s; NaN until crossed
  std::vector<size_t> active_;    // nodes with a level still to cross
  std::vector<double> nearest_;   // V, each active node's nearest open level
};

}  // namespace ubtau::sim
