#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <optional>
#include <string>
#include <vector>

#include "constraint_check.h"
#include "liberty/liberty.h"

using namespace ubtau;
using namespace ubtau::constraintbench;

namespace {

// A library header in ns and one cell with a hold table of D and a pulse
// table of CLK, each group given whole
std::string library(const std::string& holdGroup, const std::string& pulseGroup) {
  return R"(library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_voltage : 1.2; nom_temperature : 25; nom_process : 1;
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5, 2.5"); index_2 ("0.02, 0.5, 2.5");
  }
  lu_table_template (pulse_template) { variable_1 : related_pin_transition; index_1 ("0.02, 0.5, 2.5"); }
  cell (ff) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        )" + pulseGroup + R"(
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        )" + holdGroup + R"(
      }
    }
  }
}
)";
}

// Corners that all differ, and rows and columns that bend
const std::string hold = R"(fall_constraint (constraint_template) {
          values ("-0.01, -0.03, -0.08", "-0.05, -0.09, -0.16", "-0.20, -0.26, -0.37"); })";
const std::string pulse = R"(rise_constraint (pulse_template) { values ("0.1, 0.3, 0.7"); })";

std::vector<ConstraintTable> read(const std::string& holdGroup, const std::string& pulseGroup) {
  return readConstraintTables(liberty::readLibertyText(library(holdGroup, pulseGroup)), "ff");
}

// One result a point between the grid points of the table, at the table's
// own value, within the bound or not; searched at that value plus
// searchedOffset when one is given
std::vector<BetweenResult> resultsOf(const ConstraintTable& table, const std::string& corner, bool within,
                                     std::optional<double> searchedOffset) {
  std::vector<BetweenResult> results;
  for (const auto& point : betweenPoints(table)) {
    double value = table.at(point.x, point.y) * 1e-9;
    std::optional<double> searched;
    if (searchedOffset)
      searched = value + *searchedOffset;
    results.push_back({corner, &table, point, value, within, searched, {}});
  }
  return results;
}

}  // namespace

TEST(ConstraintCheck, ReadsEveryTableInItsOrder) {
  auto tables = read(hold, pulse);
  ASSERT_EQ(tables.size(), 2u);
  EXPECT_EQ(tables[0].name(), "CLK/min_pulse_width/rise_constraint");
  EXPECT_TRUE(tables[0].pulse());
  EXPECT_EQ(tables[1].name(), "D/hold_rising/fall_constraint");
  EXPECT_EQ(tables[1].related, "CLK");
  EXPECT_EQ(tables[1].templateName, "constraint_template");
  EXPECT_DOUBLE_EQ(tables[1].unit, 1e-9);
  EXPECT_DOUBLE_EQ(tables[1].at(0.5, 2.5), -0.16);
}

// Off the grid in both axes, in the last interval, on the table whose
// corners all differ; the pulse table in its last interval
TEST(ConstraintCheck, InterpolatesBetweenPointsAndRefusesOutside) {
  auto tables = read(hold, pulse);
  const auto& table = tables[1];
  // x = 1.5 is halfway in the last row interval, y = 1.0 a quarter into the last column one
  double x = 1.5, y = 1.0;
  double low = -0.09 + 0.25 * (-0.16 + 0.09), high = -0.26 + 0.25 * (-0.37 + 0.26);
  EXPECT_NEAR(table.at(x, y), 0.5 * (low + high), 1e-12);
  EXPECT_NEAR(table.at(0.26, 0.02), -0.01 + (0.24 / 0.48) * (-0.05 + 0.01), 1e-12);
  EXPECT_NEAR(tables[0].at(2.0), 0.3 + 0.75 * 0.4, 1e-12);
  EXPECT_THROW(table.at(2.6, 1.0), liberty::OutOfGrid);
  EXPECT_THROW(table.at(1.0, 0.01), liberty::OutOfGrid);
  EXPECT_THROW(tables[0].at(2.6), liberty::OutOfGrid);
}

TEST(ConstraintCheck, RefusesAMissingOrGarbledTable) {
  EXPECT_THROW(readConstraintTables(liberty::readLibertyText(library(hold, pulse)), "other"), std::runtime_error);
  // a timing group with neither table
  EXPECT_THROW(read("", pulse), std::runtime_error);
  // a hold table of one axis, a pulse table of two
  EXPECT_THROW(read(R"(fall_constraint (pulse_template) { values ("0.1, 0.3, 0.7"); })", pulse),
               std::runtime_error);
  EXPECT_THROW(read(hold, R"(rise_constraint (constraint_template) {
          values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1"); })"),
               std::runtime_error);
  // a negative pulse width, a value that is no number, a short row
  EXPECT_THROW(read(hold, R"(rise_constraint (pulse_template) { values ("0.1, -0.3, 0.7"); })"),
               std::runtime_error);
  EXPECT_THROW(read(hold, R"(rise_constraint (pulse_template) { values ("0.1, nan, 0.7"); })"), std::exception);
  EXPECT_THROW(read(hold, R"(rise_constraint (pulse_template) { values ("0.1, 0.3"); })"), std::exception);
  EXPECT_THROW(read(R"(fall_constraint (constraint_template) { values ("1, 2, 3", "1, 2", "1, 2, 3"); })", pulse),
               std::exception);
}

TEST(ConstraintCheck, NoConstraintTableIsRefused) {
  std::string text = library(hold, pulse);
  for (const auto* type : {"hold_rising", "min_pulse_width"})
    text.replace(text.find(type), std::string(type).size(), "combinational");
  EXPECT_THROW(readConstraintTables(liberty::readLibertyText(text), "ff"), std::runtime_error);
}

// Every midpoint along each axis at each grid point of the other, and every
// centre: 3 x 3 points give 2 x 3 + 3 x 2 + 2 x 2
TEST(ConstraintCheck, BetweenPointsOfBothKinds) {
  auto tables = read(hold, pulse);
  auto points = betweenPoints(tables[1]);
  ASSERT_EQ(points.size(), 16u);
  size_t alongX = 0, alongY = 0, centres = 0;
  for (const auto& point : points) {
    alongX += point.alongX && !point.alongY;
    alongY += point.alongY && !point.alongX;
    centres += point.alongX && point.alongY;
    EXPECT_TRUE(point.alongX || point.alongY);
  }
  EXPECT_EQ(alongX, 6u);
  EXPECT_EQ(alongY, 6u);
  EXPECT_EQ(centres, 4u);
  EXPECT_DOUBLE_EQ(points.front().x, 0.02);
  EXPECT_DOUBLE_EQ(points.front().y, 0.26);
  auto pulses = betweenPoints(tables[0]);
  ASSERT_EQ(pulses.size(), 2u);
  EXPECT_DOUBLE_EQ(pulses[0].x, 0.26);
  EXPECT_DOUBLE_EQ(pulses[1].x, 1.5);
}

// A pulse table's grid points and midpoints in order of slew; a constraint
// table has no such list
TEST(ConstraintCheck, GridAndBetweenPointsOfAPulse) {
  auto tables = read(hold, pulse);
  auto points = gridAndBetweenPoints(tables[0]);
  ASSERT_EQ(points.size(), 5u);
  std::vector<double> xs;
  for (const auto& point : points) {
    xs.push_back(point.x);
    EXPECT_FALSE(point.alongY);
  }
  EXPECT_EQ(xs, (std::vector<double>{0.02, 0.26, 0.5, 1.5, 2.5}));
  EXPECT_FALSE(points[0].alongX);
  EXPECT_TRUE(points[1].alongX);
  EXPECT_FALSE(points[4].alongX);
  EXPECT_THROW(gridAndBetweenPoints(tables[1]), std::invalid_argument);
}

// 5% above 40 ps, 2 ps below it; just past each, on both sides of the value
TEST(ConstraintCheck, BoundJustPastEachSide) {
  EXPECT_DOUBLE_EQ(bound(400e-12), 20e-12);
  EXPECT_DOUBLE_EQ(bound(-400e-12), 20e-12);
  EXPECT_DOUBLE_EQ(bound(-9e-12), 2e-12);
  EXPECT_LE(errorRatio(400e-12 + 20e-12 * (1 - 1e-6), 400e-12), 1.0);
  EXPECT_GT(errorRatio(400e-12 + 20e-12 * (1 + 1e-6), 400e-12), 1.0);
  EXPECT_GT(errorRatio(400e-12 - 20e-12 * (1 + 1e-6), 400e-12), 1.0);
  EXPECT_LE(errorRatio(-9e-12 + 2e-12 * (1 - 1e-6), -9e-12), 1.0);
  EXPECT_GT(errorRatio(-9e-12 - 2e-12 * (1 + 1e-6), -9e-12), 1.0);
  // the bound is the search's, not the table's: a table at half the value is 10 bounds off
  EXPECT_NEAR(errorRatio(200e-12, 400e-12), 10.0, 1e-9);
  EXPECT_THROW(errorRatio(NAN, 1e-12), std::invalid_argument);
  EXPECT_THROW(errorRatio(1e-12, INFINITY), std::invalid_argument);
}

// Each end of the acceptance lies exactly at the bound, for values past
// 40 ps on either side of zero and for small ones, where the floor holds
TEST(ConstraintCheck, AcceptanceEndsAreAtTheBound) {
  for (double value : {400e-12, -400e-12, 30e-12, -9e-12, 0.0, 1e-15}) {
    auto ends = acceptance(value);
    EXPECT_LT(ends.low, value);
    EXPECT_GT(ends.high, value);
    EXPECT_NEAR(errorRatio(value, ends.low), 1.0, 1e-9) << value;
    EXPECT_NEAR(errorRatio(value, ends.high), 1.0, 1e-9) << value;
    EXPECT_LE(errorRatio(value, ends.low + 1e-16), 1.0) << value;
    EXPECT_GT(errorRatio(value, ends.low - 1e-15), 1.0) << value;
    EXPECT_LE(errorRatio(value, ends.high - 1e-16), 1.0) << value;
    EXPECT_GT(errorRatio(value, ends.high + 1e-15), 1.0) << value;
  }
  // a 400 ps table is within for searches from 381 to 421 ps
  EXPECT_NEAR(acceptance(400e-12).low, 400e-12 / 1.05, 1e-18);
  EXPECT_NEAR(acceptance(400e-12).high, 400e-12 / 0.95, 1e-18);
  EXPECT_NEAR(acceptance(-9e-12).low, -11e-12, 1e-18);
  EXPECT_NEAR(acceptance(-9e-12).high, -7e-12, 1e-18);
  EXPECT_THROW(acceptance(NAN), std::invalid_argument);
}

// The greatest over the side states is within when every state passes the
// high end and one at least fails the low end, in either order of states
TEST(ConstraintCheck, WithinBoundOverSideStates) {
  EndRuns inside{true, false}, slowAbove{false, true}, fastBelow{true, true};
  EXPECT_TRUE(withinBound({inside}));
  EXPECT_FALSE(withinBound({slowAbove}));
  EXPECT_FALSE(withinBound({fastBelow}));
  EXPECT_TRUE(withinBound({inside, fastBelow}));
  EXPECT_TRUE(withinBound({fastBelow, inside}));
  EXPECT_FALSE(withinBound({inside, slowAbove}));
  EXPECT_FALSE(withinBound({slowAbove, inside}));
  EXPECT_FALSE(withinBound({fastBelow, fastBelow}));
  EXPECT_THROW(withinBound({}), std::invalid_argument);
}

TEST(ConstraintCheck, WorstInBothOrders) {
  auto tables = read(hold, pulse);
  BetweenResult small{"tt", &tables[1], {}, -100e-12, true, -101e-12, {}};
  BetweenResult large{"tt", &tables[1], {}, -100e-12, false, -130e-12, {}};
  BetweenResult unsearched{"tt", &tables[1], {}, -100e-12, true, std::nullopt, {}};
  EXPECT_EQ(*worstResult({small, large}).searched, -130e-12);
  EXPECT_EQ(*worstResult({large, small}).searched, -130e-12);
  EXPECT_EQ(*worstResult({unsearched, small}).searched, -101e-12);
  EXPECT_THROW(worstResult({}), std::invalid_argument);
  EXPECT_THROW(worstResult({unsearched}), std::invalid_argument);
  EXPECT_THROW(unsearched.ratio(), std::logic_error);
}

TEST(ConstraintCheck, KeysAndListedRows) {
  auto tables = read(hold, pulse);
  auto key = missKey("ff", tables[1], "ss");
  EXPECT_EQ(key, "misses:ff/D/hold_rising/fall_constraint/ss-between");
  auto path = testing::TempDir() + "/constraint_check_pending";
  {
    std::ofstream out(path);
    out << key << "   21 ps long\nmisses:ff/D/hold_rising/fall_constraint/tt-between   other corner\n"
        << "ubtau:liberty:ff/*/present   not yet\n";
  }
  auto listed = listedMisses(path, {key, missKey("ff", tables[0], "ss")});
  EXPECT_EQ(listed, (std::set<std::string>{key}));
  std::remove(path.c_str());
  EXPECT_THROW(listedMisses(path, {key}), std::runtime_error);
}

// A clock pulse table stands under the key of the captured value whose
// state fails at the high end, in either order of the states, and under the
// table's own key only where every value passes there and the point is past
TEST(ConstraintCheck, ClockPulseKeysByCapturedValue) {
  auto tables = read(hold, pulse);
  const auto& table = tables[0];
  EXPECT_EQ(clockPulseMissKey("ff", table, false), "misses:ff/CLK/min-pulse-width-high-capture-0");
  EXPECT_THROW(clockPulseMissKey("ff", tables[1], false), std::invalid_argument);
  auto low = table;
  low.type = "fall_constraint";
  EXPECT_EQ(clockPulseMissKey("ff", low, true), "misses:ff/CLK/min-pulse-width-low-capture-1");

  EndRuns inside{true, false}, tooShort{false, false}, tooLong{true, true};
  auto results = resultsOf(table, "tt", true, std::nullopt);
  for (auto& result : results)
    result.states = {inside, tooLong};
  auto missed = [&](const std::vector<std::pair<std::string, bool>>& keys) {
    std::set<std::string> names;
    for (const auto& [key, miss] : keys)
      if (miss)
        names.insert(key);
    return names;
  };
  auto keys = missKeys("ff", table, "tt", true, results);
  ASSERT_EQ(keys.size(), 3u);
  EXPECT_EQ(keys[0].first, "misses:ff/CLK/min_pulse_width/rise_constraint/tt-between");
  EXPECT_TRUE(missed(keys).empty());

  // capturing 0 fails at the high end, then capturing 1, of the last point
  results.back().within = false;
  results.back().states = {tooShort, inside};
  EXPECT_EQ(missed(missKeys("ff", table, "tt", true, results)),
            (std::set<std::string>{"misses:ff/CLK/min-pulse-width-high-capture-0"}));
  results.back().states = {inside, tooShort};
  EXPECT_EQ(missed(missKeys("ff", table, "tt", true, results)),
            (std::set<std::string>{"misses:ff/CLK/min-pulse-width-high-capture-1"}));
  // too long for both values
  results.back().states = {tooLong, tooLong};
  EXPECT_EQ(missed(missKeys("ff", table, "tt", true, results)),
            (std::set<std::string>{"misses:ff/CLK/min_pulse_width/rise_constraint/tt-between"}));

  // a point without the end runs of both values, or a result of another table
  results.back().states = {tooLong};
  EXPECT_THROW(missKeys("ff", table, "tt", true, results), std::invalid_argument);
  EXPECT_THROW(missKeys("ff", tables[1], "tt", false, results), std::invalid_argument);

  // any other table only under its own key
  auto holds = resultsOf(tables[1], "ss", true, std::nullopt);
  EXPECT_EQ(missKeys("ff", tables[1], "ss", false, holds).size(), 1u);
  holds.front().within = false;
  EXPECT_EQ(missed(missKeys("ff", tables[1], "ss", false, holds)),
            (std::set<std::string>{"misses:ff/D/hold_rising/fall_constraint/ss-between"}));
}

// The grid study's rule: a midpoint along an axis adds to that axis, a
// centre to the axis whose edge midpoints are further off
TEST(ConstraintCheck, IndicesToAddFollowTheGridStudy) {
  auto tables = read(hold, pulse);
  const auto& table = tables[1];
  auto results = resultsOf(table, "tt", true, 0.0);
  auto none = indicesToAdd(table.table.index1, table.table.index2, results);
  EXPECT_TRUE(none.first.empty());
  EXPECT_TRUE(none.second.empty());

  // the midpoint of the last row interval at y = 0.02, -125 ps, 30 ps off: past 5% (6.25 ps)
  auto find = [&](double x, double y) -> BetweenResult& {
    for (auto& result : results)
      if (result.point.x == x && result.point.y == y)
        return result;
    throw std::logic_error("no such point");
  };
  find(1.5, 0.02).searched = find(1.5, 0.02).tableValue - 30e-12;
  auto rows = indicesToAdd(table.table.index1, table.table.index2, results);
  EXPECT_EQ(rows.first, (std::set<double>{1.5}));
  EXPECT_TRUE(rows.second.empty());

  // a centre past the bound whose column edges are further off than its row edges adds to index_2
  find(1.5, 0.02).searched = find(1.5, 0.02).tableValue;
  find(1.5, 1.5).searched = find(1.5, 1.5).tableValue - 40e-12;
  find(0.5, 1.5).searched = find(0.5, 1.5).tableValue - 3e-12;  // along y at the row below
  find(1.5, 0.5).searched = find(1.5, 0.5).tableValue - 1e-12;  // along x at the column before
  auto centre = indicesToAdd(table.table.index1, table.table.index2, results);
  EXPECT_TRUE(centre.first.empty());
  EXPECT_EQ(centre.second, (std::set<double>{1.5}));
  // and the other way round
  find(0.5, 1.5).searched = find(0.5, 1.5).tableValue - 1e-12;
  find(1.5, 0.5).searched = find(1.5, 0.5).tableValue - 3e-12;
  centre = indicesToAdd(table.table.index1, table.table.index2, results);
  EXPECT_EQ(centre.first, (std::set<double>{1.5}));
  EXPECT_TRUE(centre.second.empty());

  // a point past the bound that was not searched is refused
  auto unsearched = results;
  unsearched.front().within = false;
  unsearched.front().searched.reset();
  EXPECT_THROW(indicesToAdd(table.table.index1, table.table.index2, unsearched), std::invalid_argument);

  // a result of another template's axes is refused
  results.push_back({"tt", &tables[0], {0.26, 0, true, false}, 1e-10, true, 1e-10, {}});
  EXPECT_THROW(indicesToAdd(table.table.index1, table.table.index2, results), std::invalid_argument);
}

TEST(ConstraintCheck, IndicesToAddOnAPulseAxis) {
  auto tables = read(hold, pulse);
  const auto& table = tables[0];
  auto results = resultsOf(table, "ss", false, 30e-12);
  results[0].searched = results[0].tableValue;
  results[0].within = true;
  auto added = indicesToAdd(table.table.index1, table.table.index2, results);
  EXPECT_EQ(added.first, (std::set<double>{1.5}));
  EXPECT_TRUE(added.second.empty());
}

// A point past the bound whose search, a resolution on the passing side of
// the flip, came out just within it still asks for its index
TEST(ConstraintCheck, IndicesToAddForAPointJustPast) {
  auto tables = read(hold, pulse);
  const auto& table = tables[1];
  auto results = resultsOf(table, "ss", true, std::nullopt);
  auto& edge = results.front();  // along y at x = 0.02
  ASSERT_TRUE(edge.point.alongY && !edge.point.alongX);
  edge.within = false;
  edge.searched = acceptance(edge.tableValue).low + 0.2e-12;
  EXPECT_LE(edge.ratio(), 1.0);
  auto added = indicesToAdd(table.table.index1, table.table.index2, results);
  EXPECT_TRUE(added.first.empty());
  EXPECT_EQ(added.second, (std::set<double>{edge.point.y}));
  edge.searched = acceptance(edge.tableValue).high - 0.2e-12;
  EXPECT_EQ(indicesToAdd(table.table.index1, table.table.index2, results).second, (std::set<double>{edge.point.y}));
  edge.within = true;
  EXPECT_TRUE(indicesToAdd(table.table.index1, table.table.index2, results).second.empty());
}

// A grid point past the bound is not a midpoint, so it adds no index
TEST(ConstraintCheck, IndicesToAddSkipGridPoints) {
  auto tables = read(hold, pulse);
  const auto& table = tables[0];
  std::vector<BetweenResult> results;
  for (const auto& point : gridAndBetweenPoints(table)) {
    double value = table.at(point.x) * 1e-9;
    bool grid = !point.alongX;
    results.push_back({"tt", &table, point, value, !grid, grid ? value + 50e-12 : value, {}});
  }
  auto added = indicesToAdd(table.table.index1, table.table.index2, results);
  EXPECT_TRUE(added.first.empty());
  results[1].within = false;
  results[1].searched = results[1].tableValue + 50e-12;
  EXPECT_EQ(indicesToAdd(table.table.index1, table.table.index2, results).first, (std::set<double>{0.26}));
}
