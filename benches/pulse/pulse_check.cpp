#include "pulse_check.h"

#include <cmath>
#include <stdexcept>

#include "charact/cell_context.h"
#include "liberty/header.h"
#include "liberty/table.h"
#include "replay.h"

namespace ubtau::pulsebench {

PulseTable readPulseTable(const liberty::Group& library, const std::string& cell, const std::string& pin,
                          bool activeLevel) {
  auto where = library.file + ": " + cell + "/" + pin;
  const auto* cellGroup = library.child("cell", cell);
  if (!cellGroup)
    throw std::runtime_error(library.file + ": no cell " + cell);
  const auto* pinGroup = cellGroup->child("pin", pin);
  if (!pinGroup)
    throw std::runtime_error(where + ": no such pin");
  const liberty::Group* timing = nullptr;
  for (const auto* group : pinGroup->children("timing"))
    if (charact::unquote(group->simple("timing_type").value_or("")) == "min_pulse_width" &&
        charact::unquote(group->simple("related_pin").value_or("")) == pin)
      timing = group;
  if (!timing)
    throw std::runtime_error(where + ": no min_pulse_width timing group");
  const char* type = activeLevel ? "rise_constraint" : "fall_constraint";
  const auto* tableGroup = timing->child(type);
  if (!tableGroup)
    throw std::runtime_error(where + ": the min_pulse_width group has no " + type);
  const auto* tableTemplate = library.child("lu_table_template", tableGroup->name());
  auto table = liberty::readTable(*tableGroup, tableTemplate);
  if (table.index1.empty() || !table.index2.empty())
    throw std::runtime_error(where + ": the " + std::string(type) + " is not a table of slews");

  double unit = liberty::readHeader(library).units.time;
  PulseTable pulse{cell, pin, {}, {}};
  for (size_t i = 0; i < table.index1.size(); ++i) {
    double width = table.at(i);
    if (!std::isfinite(width) || width <= 0)
      throw std::runtime_error(where + ": width " + std::to_string(width) + " at slew index " + std::to_string(i) +
                               " is not a positive number");
    pulse.slews.push_back(table.index1[i] * unit);
    pulse.widths.push_back(width * unit);
  }
  return pulse;
}

bool nearRail(double voltage, bool level, double vdd, double fraction) {
  if (!std::isfinite(voltage))
    return false;
  return std::fabs(voltage - (level ? vdd : 0.0)) <= fraction * vdd;
}

bool setUp(const PulseCase& pulse, double vdd) {
  if (pulse.before.size() != pulse.outputs.size() || pulse.forced.size() != pulse.outputs.size())
    return false;
  for (size_t k = 0; k < pulse.outputs.size(); ++k)
    if (!nearRail(pulse.before[k], !pulse.forced[k], vdd))
      return false;
  return !pulse.outputs.empty();
}

bool holds(const PulseCase& pulse, double vdd) {
  if (pulse.end.size() != pulse.outputs.size() || pulse.forced.size() != pulse.outputs.size())
    return false;
  for (size_t k = 0; k < pulse.outputs.size(); ++k)
    if (!nearRail(pulse.end[k], pulse.forced[k], vdd))
      return false;
  return !pulse.outputs.empty();
}

std::string missKey(const std::string& cell, const std::string& pin, bool clock) {
  return "misses:" + cell + "/" + pin + "/min-pulse-width-clk-" + (clock ? "high" : "low");
}

std::set<std::string> listedPulseMisses(const std::string& pendingPath, const std::string& cell) {
  std::set<std::string> keys;
  for (const auto& key : stagebench::missKeys(pendingPath))
    if (key.rfind("misses:" + cell + "/", 0) == 0 && key.find("/min-pulse-width-clk-") != std::string::npos)
      keys.insert(key);
  return keys;
}

}  // namespace ubtau::pulsebench
