#include "constraint_check.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "charact/cell_context.h"
#include "liberty/header.h"
#include "replay.h"

namespace ubtau::constraintbench {

namespace {

bool isConstraint(const std::string& timingType) {
  return timingType == "setup_rising" || timingType == "hold_rising" || timingType == "recovery_rising" ||
         timingType == "removal_rising" || timingType == "min_pulse_width";
}

}  // namespace

std::string ConstraintTable::name() const {
  return pin + "/" + timingType + "/" + type;
}

double ConstraintTable::at(double x, double y) const {
  liberty::TableLookup lookup(table, liberty::TableLookup::Extrapolation::refuse, name());
  return lookup.value(x, y);
}

std::vector<ConstraintTable> readConstraintTables(const liberty::Group& library, const std::string& cell) {
  const auto* cellGroup = library.child("cell", cell);
  if (!cellGroup)
    throw std::runtime_error(library.file + ": no cell " + cell);
  double unit = liberty::readHeader(library).units.time;
  std::vector<ConstraintTable> tables;
  for (const auto* pin : cellGroup->children("pin"))
    for (const auto* timing : pin->children("timing")) {
      auto timingType = charact::unquote(timing->simple("timing_type").value_or(""));
      if (!isConstraint(timingType))
        continue;
      auto where = library.file + ": " + cell + "/" + pin->name() + " " + timingType;
      size_t found = 0;
      for (const auto* type : {"rise_constraint", "fall_constraint"}) {
        const auto* group = timing->child(type);
        if (!group)
          continue;
        ++found;
        ConstraintTable table;
        table.pin = pin->name();
        table.related = charact::unquote(timing->simple("related_pin").value_or(""));
        table.timingType = timingType;
        table.type = type;
        table.templateName = group->name();
        table.table = liberty::readTable(*group, library.child("lu_table_template", group->name()));
        table.unit = unit;
        bool oneDimensional = table.table.index2.empty();
        if (table.pulse() != oneDimensional || table.table.index1.size() < 2 ||
            (!oneDimensional && table.table.index2.size() < 2))
          throw std::runtime_error(where + " " + type + ": a " +
                                   (table.pulse() ? "pulse width takes one axis" : "constraint takes two axes") +
                                   " of two points at least");
        for (double value : table.table.values)
          if (!std::isfinite(value) || (table.pulse() && value <= 0))
            throw std::runtime_error(where + " " + type + ": the value " + std::to_string(value) +
                                     (table.pulse() ? " is not a positive width" : " is not a number"));
        tables.push_back(std::move(table));
      }
      if (found == 0)
        throw std::runtime_error(where + ": neither rise_constraint nor fall_constraint");
    }
  if (tables.empty())
    throw std::runtime_error(library.file + ": " + cell + " has no constraint or pulse-width table");
  return tables;
}

std::vector<BetweenPoint> betweenPoints(const ConstraintTable& table) {
  const auto& xs = table.table.index1;
  auto xMids = charact::GridStudy::midpoints(xs);
  std::vector<BetweenPoint> points;
  if (table.pulse()) {
    for (double x : xMids)
      points.push_back({x, 0, true, false});
    return points;
  }
  const auto& ys = table.table.index2;
  auto yMids = charact::GridStudy::midpoints(ys);
  // row by row over the grid and its midpoints, as a table is written
  for (size_t i = 0; i < xs.size(); ++i) {
    for (size_t j = 0; j < ys.size(); ++j) {
      if (j + 1 < ys.size())
        points.push_back({xs[i], yMids[j], false, true});
    }
    if (i + 1 < xs.size())
      for (size_t j = 0; j < ys.size(); ++j) {
        points.push_back({xMids[i], ys[j], true, false});
        if (j + 1 < ys.size())
          points.push_back({xMids[i], yMids[j], true, true});
      }
  }
  return points;
}

std::vector<BetweenPoint> gridAndBetweenPoints(const ConstraintTable& table) {
  if (!table.pulse())
    throw std::invalid_argument(table.name() + ": only a pulse width is run at its grid points");
  const auto& xs = table.table.index1;
  auto xMids = charact::GridStudy::midpoints(xs);
  std::vector<BetweenPoint> points;
  for (size_t i = 0; i < xs.size(); ++i) {
    points.push_back({xs[i], 0, false, false});
    if (i + 1 < xs.size())
      points.push_back({xMids[i], 0, true, false});
  }
  return points;
}

double bound(double searched) {
  return std::max(boundShare * std::fabs(searched), boundFloor);
}

double errorRatio(double tableValue, double searched) {
  if (!std::isfinite(tableValue) || !std::isfinite(searched))
    throw std::invalid_argument("an error ratio needs finite values, not " + std::to_string(tableValue) + " and " +
                                std::to_string(searched));
  return std::fabs(tableValue - searched) / bound(searched);
}

Acceptance acceptance(double tableValue) {
  if (!std::isfinite(tableValue))
    throw std::invalid_argument("no acceptance around " + std::to_string(tableValue));
  // each end is where |table - search| meets 5% of the search or the floor, the further of the two
  double t = tableValue;
  double share = t > 0 ? t / (1 - boundShare) : t / (1 + boundShare);
  double shareLow = t > 0 ? t / (1 + boundShare) : t / (1 - boundShare);
  return {std::min(t - boundFloor, shareLow), std::max(t + boundFloor, share)};
}

bool withinBound(const std::vector<EndRuns>& states) {
  if (states.empty())
    throw std::invalid_argument("no side state ran");
  bool allHigh = true, anyLowFails = false;
  for (const auto& state : states) {
    allHigh = allHigh && state.highPasses;
    anyLowFails = anyLowFails || !state.lowPasses;
  }
  return allHigh && anyLowFails;
}

double BetweenResult::ratio() const {
  if (!searched)
    throw std::logic_error("a point that was not searched has no error ratio");
  return errorRatio(tableValue, *searched);
}

const BetweenResult& worstResult(const std::vector<BetweenResult>& results) {
  const BetweenResult* worst = nullptr;
  for (const auto& result : results)
    if (result.searched && (!worst || result.ratio() > worst->ratio()))
      worst = &result;
  if (!worst)
    throw std::invalid_argument("no searched result to pick the worst of");
  return *worst;
}

std::string missKey(const std::string& cell, const ConstraintTable& table, const std::string& corner) {
  return "misses:" + cell + "/" + table.name() + "/" + corner + "-between";
}

std::string clockPulseMissKey(const std::string& cell, const ConstraintTable& table, bool value) {
  if (!table.pulse())
    throw std::invalid_argument(table.name() + " is not a pulse width");
  // the capturing edge rises, so a high pulse is the table's rise_constraint
  auto level = table.type == "rise_constraint" ? "high" : "low";
  return "misses:" + cell + "/" + table.pin + "/min-pulse-width-" + level + "-capture-" + (value ? "1" : "0");
}

std::vector<std::pair<std::string, bool>> missKeys(const std::string& cell, const ConstraintTable& table,
                                                   const std::string& corner, bool clockPulse,
                                                   const std::vector<BetweenResult>& results) {
  bool past = false;
  std::vector<bool> shortAt(clockPulse ? 2 : 0);
  for (const auto& result : results) {
    if (result.table != &table)
      throw std::invalid_argument(table.name() + ": a result of another table");
    if (clockPulse && result.states.size() != 2)
      throw std::invalid_argument(table.name() + ": a clock pulse point needs the end runs of 0 and 1");
    bool shortened = false;
    for (size_t value = 0; value < shortAt.size(); ++value)
      if (!result.states[value].highPasses) {
        shortAt[value] = true;
        shortened = true;
      }
    past = past || (!result.within && !shortened);
  }
  std::vector<std::pair<std::string, bool>> keys{{missKey(cell, table, corner), past}};
  for (size_t value = 0; value < shortAt.size(); ++value)
    keys.emplace_back(clockPulseMissKey(cell, table, value == 1), shortAt[value]);
  return keys;
}

std::set<std::string> listedMisses(const std::string& pendingPath, const std::set<std::string>& possible) {
  std::set<std::string> listed;
  for (const auto& key : stagebench::missKeys(pendingPath))
    if (possible.count(key))
      listed.insert(key);
  return listed;
}

std::pair<std::set<double>, std::set<double>> indicesToAdd(const std::vector<double>& index1,
                                                           const std::vector<double>& index2,
                                                           const std::vector<BetweenResult>& results) {
  // the grid study's errors, one table a corner, in s at library-unit points
  std::vector<charact::MidpointError> errors;
  for (const auto& result : results) {
    if (!result.table)
      throw std::invalid_argument("a result without its table");
    if (!result.point.alongX && !result.point.alongY)
      continue;
    const auto& table = result.table->table;
    if (table.index1 != index1 || table.index2 != index2)
      throw std::invalid_argument(result.table->name() + " is not on the axes given");
    charact::MidpointError error;
    error.table = result.corner + "/" + result.table->name();
    error.slew = result.point.x;
    error.load = result.point.y;
    error.slewMidpoint = result.point.alongX;
    error.loadMidpoint = result.point.alongY;
    // a point within the bound that was not searched counts as no error
    error.measured = result.searched ? *result.searched : result.tableValue;
    error.interpolated = result.tableValue;
    if (!result.within && !result.searched)
      throw std::invalid_argument(result.table->name() + ": a point past the bound was not searched");
    // The end runs decide. A search ends up to its resolution on the passing
    // side of the flip, so a point just past the bound can search within it;
    // it counts as 1 fs past the end of the acceptance on its side.
    if (!result.within && errorRatio(result.tableValue, *result.searched) <= 1) {
      auto ends = acceptance(result.tableValue);
      error.measured = *result.searched < result.tableValue ? ends.low - 1e-15 : ends.high + 1e-15;
    }
    error.floor = boundFloor;
    errors.push_back(error);
  }
  auto axis2 = index2.empty() ? std::vector<double>{0.0} : index2;
  return charact::GridStudy::refinement(index1, axis2, errors, boundShare);
}

}  // namespace ubtau::constraintbench
