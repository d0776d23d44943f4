#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>

#include "liberty/liberty.h"
#include "pulse_check.h"

using namespace ubtau;
using namespace ubtau::pulsebench;

namespace {

// A library header and one cell with a RESET_B pulse table in ns, written
// with `values` and `index`
std::string library(const std::string& pulseGroup) {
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
  lu_table_template (pulse_template) { variable_1 : constrained_pin_transition; index_1 ("0.01, 0.5, 2.5"); }
  cell (ff) {
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        )" + pulseGroup + R"(
      }
    }
  }
}
)";
}

PulseCase pulse(double q, double qn) {
  PulseCase result;
  result.outputs = {"Q", "Q_N"};
  result.forced = {false, true};
  result.before = {1.2, 0.0};
  result.end = {q, qn};
  return result;
}

}  // namespace

TEST(PulseCheck, ReadsTheTableInSeconds) {
  auto lib = liberty::readLibertyText(library(R"(fall_constraint (pulse_template) { values ("0.1, 0.3, 0.6"); })"));
  auto table = readPulseTable(lib, "ff", "RESET_B", false);
  ASSERT_EQ(table.widths.size(), 3u);
  EXPECT_NEAR(table.slews[2], 2.5e-9, 1e-21);
  EXPECT_NEAR(table.widths[0], 0.1e-9, 1e-21);
  EXPECT_NEAR(table.widths[2], 0.6e-9, 1e-21);
}

TEST(PulseCheck, RefusesMissingOrGarbledTables) {
  // an active-high pin's pulse is its rise_constraint, which this one lacks
  auto lib = liberty::readLibertyText(library(R"(fall_constraint (pulse_template) { values ("0.1, 0.3, 0.6"); })"));
  EXPECT_THROW(readPulseTable(lib, "ff", "RESET_B", true), std::runtime_error);
  EXPECT_THROW(readPulseTable(lib, "ff", "SET_B", false), std::runtime_error);
  EXPECT_THROW(readPulseTable(lib, "nokit_ff", "RESET_B", false), std::runtime_error);
  auto negative =
      liberty::readLibertyText(library(R"(fall_constraint (pulse_template) { values ("0.1, -0.3, 0.6"); })"));
  EXPECT_THROW(readPulseTable(negative, "ff", "RESET_B", false), std::runtime_error);
  EXPECT_ANY_THROW(readPulseTable(
      liberty::readLibertyText(library(R"(fall_constraint (pulse_template) { values ("0.1, 0.3"); })")), "ff",
      "RESET_B", false));
  auto noGroup = liberty::readLibertyText(library(""));
  EXPECT_THROW(readPulseTable(noGroup, "ff", "RESET_B", false), std::runtime_error);
}

TEST(PulseCheck, JustPastTheRailFails) {
  double vdd = 1.2;
  EXPECT_TRUE(holds(pulse(0.119, 1.081), vdd));
  EXPECT_FALSE(holds(pulse(0.121, 1.2), vdd));
  EXPECT_FALSE(holds(pulse(0.0, 1.079), vdd));
  // Q back at 1: the pulse did not clear
  EXPECT_FALSE(holds(pulse(1.2, 0.0), vdd));
  EXPECT_FALSE(holds(pulse(std::nan(""), 1.2), vdd));
  auto missing = pulse(0.0, 1.2);
  missing.end.pop_back();
  EXPECT_FALSE(holds(missing, vdd));
  EXPECT_FALSE(holds(PulseCase{}, vdd));
}

TEST(PulseCheck, SetUpNeedsTheUndoneState) {
  double vdd = 1.2;
  auto ready = pulse(0.0, 1.2);
  EXPECT_TRUE(setUp(ready, vdd));
  auto wrong = ready;
  wrong.before = {0.0, 1.2};  // already cleared before the pulse
  EXPECT_FALSE(setUp(wrong, vdd));
  wrong.before = {1.2, 0.121};
  EXPECT_FALSE(setUp(wrong, vdd));
  wrong.before = {1.2};
  EXPECT_FALSE(setUp(wrong, vdd));
}

TEST(PulseCheck, KeysAndListedRows) {
  EXPECT_EQ(missKey("sg13g2_dfrbp_1", "RESET_B", true), "misses:sg13g2_dfrbp_1/RESET_B/min-pulse-width-clk-high");
  EXPECT_EQ(missKey("sg13g2_dfrbp_1", "RESET_B", false), "misses:sg13g2_dfrbp_1/RESET_B/min-pulse-width-clk-low");

  auto path = std::string(::testing::TempDir()) + "pulse_check_pending";
  {
    std::ofstream out(path);
    out << "misses:sg13g2_dfrbp_1/RESET_B/min-pulse-width-clk-high   why\n"
        << "misses:sg13g2_dfrbp_2/RESET_B/min-pulse-width-clk-high   why\n"
        << "misses:sg13g2_dfrbp_1/RESET_B-Q:rise:0:0/stage-between-slew-tt   other\n";
  }
  auto listed = listedPulseMisses(path, "sg13g2_dfrbp_1");
  EXPECT_EQ(listed, std::set<std::string>{"misses:sg13g2_dfrbp_1/RESET_B/min-pulse-width-clk-high"});
  std::remove(path.c_str());
  EXPECT_THROW(listedPulseMisses(path, "sg13g2_dfrbp_1"), std::runtime_error);
}
