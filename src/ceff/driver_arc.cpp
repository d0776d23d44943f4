#include "ceff/driver_arc.h"

#include <stdexcept>

namespace ubtau::ceff {

Edge edgeFromName(const std::string& name) {
  if (name == "rise")
    return Edge::rise;
  if (name == "fall")
    return Edge::fall;
  throw std::invalid_argument("edge '" + name + "' is neither rise nor fall");
}

std::pair<std::string, std::string> splitArc(const std::string& text) {
  auto dash = text.find('-');
  if (dash == std::string::npos || dash == 0 || dash + 1 == text.size())
    throw std::invalid_argument("arc '" + text + "' is not RELATED-OUTPUT");
  return {text.substr(0, dash), text.substr(dash + 1)};
}

std::string edgeName(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

double DriverArc::outputThreshold() const {
  const auto& thresholds = header.thresholds;
  return edge == Edge::rise ? thresholds.outputRise : 1 - thresholds.outputFall;
}

double DriverArc::slewLower() const {
  const auto& thresholds = header.thresholds;
  return edge == Edge::rise ? thresholds.slewLowerRise : 1 - thresholds.slewUpperFall;
}

double DriverArc::slewUpper() const {
  const auto& thresholds = header.thresholds;
  return edge == Edge::rise ? thresholds.slewUpperRise : 1 - thresholds.slewLowerFall;
}

namespace {

liberty::Table tableInSi(const liberty::Group& library, const liberty::Group& group, const liberty::Units& units,
                         const std::string& where) {
  const auto* tableTemplate = library.child("lu_table_template", group.name());
  if (!tableTemplate)
    throw liberty::LibertyError(group.file, group.line, where + ": no lu_table_template '" + group.name() + "'");
  if (tableTemplate->simple("variable_1").value_or("") != "input_net_transition" ||
      tableTemplate->simple("variable_2").value_or("") != "total_output_net_capacitance")
    throw liberty::LibertyError(tableTemplate->file, tableTemplate->line,
                                where + ": template " + group.name() +
                                    " is not input_net_transition by total_output_net_capacitance");

  auto table = liberty::readTable(group, tableTemplate);
  if (table.index1.size() < 2 || table.index2.size() < 2)
    throw liberty::LibertyError(group.file, group.line, where + ": " + group.type + " needs two points on each axis");
  for (double& value : table.index1)
    value *= units.time;
  for (double& value : table.index2)
    value *= units.capacitance;
  for (double& value : table.values)
    value *= units.time;
  return table;
}

}  // namespace

DriverArc findArc(const liberty::Group& library, const std::string& cell, const std::string& relatedPin,
                  const std::string& outputPin, Edge edge) {
  std::string arcName = cell + " " + relatedPin + " to " + outputPin + " " + edgeName(edge);
  const auto* cellGroup = library.child("cell", cell);
  if (!cellGroup)
    throw liberty::LibertyError(library.file, library.line, "no cell " + cell);
  const auto* pin = cellGroup->child("pin", outputPin);
  if (!pin)
    throw liberty::LibertyError(cellGroup->file, cellGroup->line, cell + " has no pin " + outputPin);

  std::string delayType = edge == Edge::rise ? "cell_rise" : "cell_fall";
  std::string slewType = edge == Edge::rise ? "rise_transition" : "fall_transition";
  const liberty::Group* found = nullptr;
  for (const auto* timing : pin->children("timing")) {
    if (timing->simple("related_pin").value_or("") != relatedPin || !timing->child(delayType))
      continue;
    if (found)
      throw liberty::LibertyError(timing->file, timing->line, arcName + ": a second timing group with " + delayType);
    found = timing;
  }
  if (!found)
    throw liberty::LibertyError(pin->file, pin->line, arcName + ": no timing group with " + delayType);
  if (!found->child(slewType))
    throw liberty::LibertyError(found->file, found->line, arcName + ": no " + slewType);

  DriverArc arc;
  arc.cell = cell;
  arc.relatedPin = relatedPin;
  arc.outputPin = outputPin;
  arc.timingType = found->simple("timing_type").value_or("combinational");
  arc.edge = edge;
  arc.header = liberty::readHeader(library);
  arc.delay = tableInSi(library, *found->child(delayType), arc.header.units, arcName);
  arc.slew = tableInSi(library, *found->child(slewType), arc.header.units, arcName);
  if (arc.delay.index1 != arc.slew.index1 || arc.delay.index2 != arc.slew.index2)
    throw liberty::LibertyError(found->file, found->line, arcName + ": delay and slew tables have other indices");
  return arc;
}

}  // namespace ubtau::ceff
