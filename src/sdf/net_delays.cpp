#include "sdf/net_delays.h"

#include <map>

#include "rctree/rctree.h"

namespace ubtau::sdf {

DelayFile netDelayFile(const NetDelays& net) {
  if (!net.rise && !net.fall)
    throw SdfError("the net of " + net.driverPin + " has no timing of either edge");
  const ceff::DelayReport& first = net.rise ? *net.rise : *net.fall;
  if (net.rise && net.fall) {
    const auto& rise = *net.rise;
    const auto& fall = *net.fall;
    if (rise.net != fall.net || rise.cell != fall.cell || rise.relatedPin != fall.relatedPin ||
        rise.outputPin != fall.outputPin || rise.timingType != fall.timingType)
      throw SdfError("the rise and the fall timing of " + net.driverPin + " are of other nets or arcs");
  }
  if (rctree::pinOf(net.driverPin) != first.outputPin)
    throw SdfError(net.driverPin + " is not the output " + first.outputPin + " of the arc");

  // one IOPATH holds both edges, so they must come from the same edge of the related pin
  std::optional<PortEdge> inputEdge;
  if (net.rise)
    inputEdge = relatedEdge(net.rise->timingType, net.timingSense, true);
  if (net.fall) {
    auto edge = relatedEdge(net.fall->timingType, net.timingSense, false);
    if (inputEdge && *inputEdge != edge)
      throw SdfError("the rise and the fall of " + first.relatedPin + " to " + first.outputPin +
                     " follow other edges of " + first.relatedPin);
    inputEdge = edge;
  }

  std::string source = sdfPath(net.driverPin, net.delimiter, net.divider);
  Cell driver;
  driver.cellType = first.cell;
  driver.instance = sdfInstance(net.driverPin, net.delimiter, net.divider);
  IoPath path;
  path.inputEdge = *inputEdge;
  path.input = first.relatedPin;
  path.output = first.outputPin;
  if (net.rise)
    path.delay.rise = net.rise->driverDelay;
  if (net.fall)
    path.delay.fall = net.fall->driverDelay;
  driver.ioPaths.push_back(path);

  // loads in the order of the first edge's run
  std::map<std::string, double> fallDelay;
  if (net.rise && net.fall) {
    for (const auto& sink : net.fall->sinks)
      fallDelay[sink.pin] = sink.delay - net.fall->driverDelay;
    if (fallDelay.size() != net.fall->sinks.size() || net.fall->sinks.size() != net.rise->sinks.size())
      throw SdfError("the rise and the fall timing of " + net.driverPin + " have other loads");
  }
  Cell design;
  design.cellType = net.design;
  for (const auto& sink : first.sinks) {
    Interconnect wire;
    wire.source = source;
    wire.load = sdfPath(sink.pin, net.delimiter, net.divider);
    if (net.rise && net.fall) {
      auto found = fallDelay.find(sink.pin);
      if (found == fallDelay.end())
        throw SdfError("load " + sink.pin + " of " + net.driverPin + " has a rise and no fall timing");
      wire.delay.rise = sink.delay - net.rise->driverDelay;
      wire.delay.fall = found->second;
    } else if (net.rise) {
      wire.delay.rise = sink.delay - net.rise->driverDelay;
    } else {
      wire.delay.fall = sink.delay - net.fall->driverDelay;
    }
    design.interconnects.push_back(wire);
  }

  DelayFile file;
  file.design = net.design;
  file.timescale = net.timeUnit;
  file.cells.push_back(driver);
  if (!design.interconnects.empty())
    file.cells.push_back(design);
  return file;
}

}  // namespace ubtau::sdf
