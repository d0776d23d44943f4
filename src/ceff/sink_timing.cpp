#include "ceff/sink_timing.h"

#include <stdexcept>

#include "sim/crossings.h"
#include "sim/network.h"
#include "sim/transient.h"

namespace ubtau::ceff {

namespace {

// A step is given a ramp this short, because the solver's waveforms need
// rising times; it moves no crossing by a measurable amount.
constexpr double shortestRamp = 1e-18;

}  // namespace

std::vector<SinkTiming> timeSinks(const rctree::RcTree& tree, const RampFit& driver, Edge edge) {
  if (!(driver.resistance > 0))
    throw std::invalid_argument("net " + tree.net + ": the driver resistance must be above zero");
  if (tree.size() < 1)
    throw std::invalid_argument("net " + tree.net + " has no node");

  // the source, then the tree behind Rd
  sim::Network network;
  network.sourceName = "driver";
  network.name.push_back("driver ramp");
  network.parent.push_back(-1);
  network.conductance.push_back(0);
  network.capacitance.push_back(0);
  network.shunt.push_back(0);
  double pathResistance = driver.resistance;
  for (int i = 0; i < tree.size(); ++i) {
    network.name.push_back(tree.name[i]);
    network.parent.push_back(tree.parent[i] + 1);
    network.conductance.push_back(1 / (i == 0 ? driver.resistance : tree.resistance[i]));
    network.capacitance.push_back(tree.capacitance[i]);
    network.shunt.push_back(0);
    pathResistance += tree.resistance[i];
  }

  double duration = driver.duration > shortestRamp ? driver.duration : shortestRamp;
  double from = edge == Edge::rise ? 0.0 : 1.0;
  network.input.time = {0, duration};
  network.input.value = {from, 1 - from};

  std::vector<int> nodes;
  std::vector<std::string> pins;
  for (const auto& pin : tree.pins)
    if (!pin.driver) {
      nodes.push_back(pin.node + 1);
      pins.push_back(pin.name);
    }
  if (nodes.empty())
    throw std::invalid_argument("net " + tree.net + " has no load pin");

  // the solver stops once every sink has passed 90%, long before this
  double stopTime = duration + 100 * pathResistance * tree.totalCapacitance();
  sim::Transient transient(network, stopTime);
  sim::CrossingFinder finder(network, nodes);
  transient.run([&](const sim::StepView& step) { return finder.observe(step); });
  auto timings = finder.timings();

  // the finder measures from the ramp's own 50% point
  std::vector<SinkTiming> sinks;
  for (size_t k = 0; k < nodes.size(); ++k)
    sinks.push_back({pins[k], driver.start + 0.5 * duration + timings[k].delay, timings[k].slew2080});
  return sinks;
}

}  // namespace ubtau::ceff
