#include "ceff/sink_timing.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <tuple>

#include "sim/crossings.h"
#include "sim/network.h"

namespace ubtau::ceff {

namespace {

// A step is given a ramp this short, because the solver's waveforms need
// rising times; it moves no crossing by a measurable amount.
constexpr double shortestRamp = 1e-18;

// The tree with one more node above its root, the source's, when `source` is set
sim::Network treeNetwork(const rctree::RcTree& tree, double sourceResistance) {
  bool source = sourceResistance > 0;
  int offset = source ? 1 : 0;
  sim::Network network;
  if (source) {
    network.sourceName = "driver";
    network.name.push_back("driver ramp");
    network.parent.push_back(-1);
    network.conductance.push_back(0);
    network.capacitance.push_back(0);
    network.shunt.push_back(0);
  }
  for (int i = 0; i < tree.size(); ++i) {
    network.name.push_back(tree.name[i]);
    network.parent.push_back(tree.parent[i] < 0 ? (source ? 0 : -1) : tree.parent[i] + offset);
    network.conductance.push_back(i == 0 ? (source ? 1 / sourceResistance : 0.0) : 1 / tree.resistance[i]);
    network.capacitance.push_back(tree.capacitance[i]);
    network.shunt.push_back(0);
  }
  return network;
}

double pathResistance(const rctree::RcTree& tree) {
  double total = 0;
  for (int i = 1; i < tree.size(); ++i)
    total += tree.resistance[i];
  return total;
}

// The driver pin, then the load pins, as network nodes
struct Probes {
  std::vector<int> nodes;
  std::vector<std::string> pins;
};

Probes probes(const rctree::RcTree& tree, int offset) {
  Probes result;
  result.nodes.push_back(offset);
  result.pins.push_back(tree.name[0]);
  for (const auto& pin : tree.pins)
    if (!pin.driver) {
      result.nodes.push_back(pin.node + offset);
      result.pins.push_back(pin.name);
    }
  if (result.nodes.size() < 2)
    throw std::invalid_argument("net " + tree.net + " has no load pin");
  return result;
}

TreeTiming collect(const Probes& probes, const std::vector<sim::NodeTiming>& timings, double shift) {
  TreeTiming result;
  result.driver = {probes.pins[0], shift + timings[0].delay, timings[0].slew2080};
  for (size_t k = 1; k < probes.nodes.size(); ++k)
    result.sinks.push_back({probes.pins[k], shift + timings[k].delay, timings[k].slew2080});
  return result;
}

}  // namespace

TreeTiming timeSinks(const rctree::RcTree& tree, const RampFit& driver, Edge edge) {
  if (!(driver.resistance > 0))
    throw std::invalid_argument("net " + tree.net + ": the driver resistance must be above zero");
  if (tree.size() < 1)
    throw std::invalid_argument("net " + tree.net + " has no node");

  auto network = treeNetwork(tree, driver.resistance);
  double duration = driver.duration > shortestRamp ? driver.duration : shortestRamp;
  double from = edge == Edge::rise ? 0.0 : 1.0;
  network.input.time = {0, duration};
  network.input.value = {from, 1 - from};
  auto plan = probes(tree, 1);

  // the solver stops once every sink has passed 90%, long before this
  double stopTime = duration + 100 * (driver.resistance + pathResistance(tree)) * tree.totalCapacitance();
  sim::Transient transient(network, stopTime);
  sim::CrossingFinder finder(network, plan.nodes);
  transient.run([&](const sim::StepView& step) { return finder.observe(step); });

  // the finder measures from the ramp's own 50% point
  return collect(plan, finder.timings(), driver.start + 0.5 * duration);
}

// Stage drive

namespace {

// The pin voltages that every non-constant table of the stage covers
std::pair<double, double> pinRange(const stage::StageModel& model) {
  double low = -HUGE_VAL, high = HUGE_VAL;
  for (const auto* table : {&model.current, &model.drainCapacitance, &model.gateDrainCapacitance}) {
    if (table->constant())
      continue;
    if (table->pinVoltages.size() < 2)
      throw stage::StageError(table->what + ": a table needs two pin voltages or more");
    low = std::max(low, table->pinVoltages.front());
    high = std::min(high, table->pinVoltages.back());
  }
  if (!(high > low))
    throw stage::StageError(model.stage.pin + ": the stage's tables share no pin voltage range");
  return {low, high};
}

}  // namespace

StageDrive::StageDrive(const stage::StageModel& model, const stage::GateWaveform& gate, double vdd)
    : model_(model), gate_(gate), vdd_(vdd) {
  if (!(vdd > 0))
    throw std::invalid_argument("the stage's supply must be above zero");
  if (model.current.constant())
    throw stage::StageError(model.current.what + ": the stage's current must be a table");
  auto knots = gate.corners();
  start_ = knots.front().first;
  span_ = knots.back().first - start_;
  std::tie(lowest_, highest_) = pinRange(model);
}

sim::RootCurrent StageDrive::at(double time, double voltage) const {
  // the gate holds before its first knot, so the DC point sees no slope there
  double when = time + start_;
  double gate = gate_.voltage(when), gateSlope = time > 0 ? gate_.slope(when) : 0.0;
  const auto& drain = model_.drainCapacitance;
  const auto& coupling = model_.gateDrainCapacitance;

  double couplingValue = coupling.at(gate, voltage);
  double couplingSlope = coupling.pinSlope(gate, voltage);
  sim::RootCurrent result;
  result.current = model_.current.at(gate, voltage) + couplingValue * gateSlope;
  result.currentSlope = model_.current.pinSlope(gate, voltage) + couplingSlope * gateSlope;
  result.capacitance = drain.at(gate, voltage) + couplingValue;
  result.capacitanceSlope = drain.pinSlope(gate, voltage) + couplingSlope;
  return result;
}

std::vector<double> StageDrive::corners() const {
  // the cubic is smooth at its inner knots; only the first and last break its slope
  return {span_};
}

TreeTiming timeSinksThroughStage(const rctree::RcTree& tree, const stage::StageModel& model,
                                 const stage::GateWaveform& gate, double vdd, Edge edge,
                                 const sim::TransientOptions& options) {
  if (tree.size() < 2)
    throw std::invalid_argument("net " + tree.net + " needs a node below its driver pin");
  bool rising = edge == Edge::rise;
  if (gate.rises() == rising)
    throw std::invalid_argument("net " + tree.net + ": the stage's gate " + (gate.rises() ? "rises" : "falls") +
                                " with a " + edgeName(edge) + " of the output, not against it");

  StageDrive drive(model, gate, vdd);
  auto network = treeNetwork(tree, 0);
  auto plan = probes(tree, 0);

  // a bound on the run: the stage's weakest pull at half swing into the whole load
  double pull = std::fabs(model.current.at(gate.corners().back().second, 0.5 * vdd));
  if (!(pull > 0))
    throw stage::StageError(model.current.what + ": no current at half swing with the gate at its end");
  double stageCapacitance = drive.at(drive.span(), 0.5 * vdd).capacitance;
  double load = tree.totalCapacitance() + std::max(stageCapacitance, 0.0);
  double stopTime = drive.span() + 100 * (vdd / pull + pathResistance(tree)) * load;

  sim::Transient transient(network, drive, stopTime, 0, options);
  sim::InputEdge swing{rising ? 0.0 : vdd, rising ? vdd : 0.0};
  sim::CrossingFinder finder(network, plan.nodes, swing, -drive.start());
  auto count = transient.run([&](const sim::StepView& step) { return finder.observe(step); });

  auto result = collect(plan, finder.timings(), 0);
  result.newtonMost = count.newtonMost;
  return result;
}

void keepSlowest(TreeTiming& kept, const TreeTiming& run) {
  if (kept.driver.pin.empty() && kept.sinks.empty()) {
    kept = run;
    return;
  }
  if (run.driver.pin != kept.driver.pin || run.sinks.size() != kept.sinks.size())
    throw std::logic_error("runs of one net time different pins");
  auto keep = [](SinkTiming& mine, const SinkTiming& other) {
    if (mine.pin != other.pin)
      throw std::logic_error("pin " + other.pin + " where " + mine.pin + " was timed");
    mine.delay = std::max(mine.delay, other.delay);
    mine.slew = std::max(mine.slew, other.slew);
  };
  keep(kept.driver, run.driver);
  for (size_t k = 0; k < run.sinks.size(); ++k)
    keep(kept.sinks[k], run.sinks[k]);
  kept.newtonMost = std::max(kept.newtonMost, run.newtonMost);
}

}  // namespace ubtau::ceff
