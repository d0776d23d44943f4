// Sink timing through the full tree: the ramp behind Rd, or the characterised output stage
#pragma once

#include <vector>

#include "ceff/delay_report.h"
#include "ceff/driver_arc.h"
#include "ceff/effective_capacitance.h"
#include "rctree/rctree.h"
#include "sim/transient.h"
#include "stage/stage_model.h"

namespace ubtau::ceff {

// The driver pin and every load pin of one run, each with its delay from
// the input's 50% point and its 20-80 slew, as shares of the output's swing
struct TreeTiming {
  SinkTiming driver;
  std::vector<SinkTiming> sinks;
  int newtonMost = 0;  // the most Newton iterations of one root solve
};

// The tree carries the wire and every load pin's capacitance; the ramp
// starts at driver.start and reaches the driver pin through Rd.
TreeTiming timeSinks(const rctree::RcTree& tree, const RampFit& driver, Edge edge);

// Each pin's latest 50% time and slowest slew over the runs kept so far and
// this one, which must time the same pins in the same order; an empty
// `kept` takes the run whole
void keepSlowest(TreeTiming& kept, const TreeTiming& run);

// The output stage as the current into the driver pin: the DC current at the
// gate's voltage, less the charge of the stage's capacitances, plus what the
// gate couples through its capacitance to the pin. Time 0 of the run is the
// gate's first knot.
class StageDrive : public sim::RootDrive {
 public:
  StageDrive(const stage::StageModel& model, const stage::GateWaveform& gate, double vdd);

  sim::RootCurrent at(double time, double voltage) const override;
  std::vector<double> corners() const override;
  double lowest() const override { return lowest_; }
  double highest() const override { return highest_; }
  double swing() const override { return vdd_; }

  double start() const { return start_; }  // s from the input's threshold to the run's time 0
  double span() const { return span_; }    // s, the gate's first knot to its last

 private:
  const stage::StageModel& model_;
  const stage::GateWaveform& gate_;
  double vdd_, start_, span_;
  double lowest_, highest_;
};

// The stage drives the tree's root through the Newton solve of each step.
// The gate must move opposite to the output's edge, and the levels are
// shares of vdd. A root that leaves the current table or does not converge
// fails the run with its values (sim::RootError).
TreeTiming timeSinksThroughStage(const rctree::RcTree& tree, const stage::StageModel& model,
                                 const stage::GateWaveform& gate, double vdd, Edge edge,
                                 const sim::TransientOptions& options = {});

}  // namespace ubtau::ceff
