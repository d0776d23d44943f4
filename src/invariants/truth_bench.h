// ngspice batch runs of a net's truth deck under a step and saturated ramps
#pragma once

#include <string>
#include <vector>

#include "rctree/rctree.h"

namespace ubtau::invariants {

// Input waveforms as 0-100% rise times; the step is a ramp far below any
// time constant of a generated net
struct Input {
  std::string name;
  double rise = 0;  // s
};
std::vector<Input> standardInputs();  // step, 10, 50, 200 and 1000 ps

struct BenchOptions {
  std::string options = "reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-22";
  // step ceiling: a fraction of the sum of path time constants, or of the
  // ramp where that is longer, and never above stepCeiling
  double stepFraction = 0.01;
  double rampFraction = 0.0005;
  double stepCeiling = 1e-12;  // s
  std::string program = "ngspice";
};

// Per input and node: the 50% delay from the input's 50% point, the 10-90
// slew and the area between input and output. The root has NaN.
struct TruthResult {
  std::vector<Input> inputs;
  std::vector<std::vector<double>> t50, slew, area;  // [input][node], s
  std::vector<double> timeStep, stopTime;  // [input], s
};

// Writes one testbench an input, includes the truth deck, runs ngspice -b in
// the run folder and reads every measure. A failed run, a failed or missing
// measure is a SimulationError.
class TruthBench {
 public:
  TruthBench(std::string runFolder, BenchOptions options = {});

  TruthResult run(const rctree::RcTree& tree, const std::string& truthDeck, const std::vector<Input>& inputs) const;

  // The deck alone, for a look at what is simulated
  std::string deck(const rctree::RcTree& tree, const std::string& truthDeck, const Input& input, double timeStep,
                   double stopTime) const;

  // Sum over nodes of path resistance times capacitance; the slowest time
  // constant of the tree is below it
  static double pathTimeConstantSum(const rctree::RcTree& tree);

 private:
  std::string runFolder_;
  BenchOptions options_;
};

}  // namespace ubtau::invariants
