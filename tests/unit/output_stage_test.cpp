#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>

#include "charact/characterizer.h"
#include "spice/kit.h"
#include "charact/output_stage.h"
#include "charact/stage_characterizer.h"

using namespace ubtau;
using namespace ubtau::charact;
using namespace ubtau::spice;

namespace {

std::vector<stage::Device> inverterOnQ() {
  return {{"XN16", "Q", "net1", "VSS", "VSS", "sg13_lv_nmos", "w=740.00n l=130.00n"},
          {"XP16", "Q", "net1", "VDD", "VDD", "sg13_lv_pmos", "w=1.12u l=130.00n"},
          {"XN15", "net1", "net5", "VSS", "VSS", "sg13_lv_nmos", "w=740.00n l=130.00n"}};
}

void expectRefused(const std::vector<stage::Device>& devices, const std::string& words) {
  try {
    findOutputStage(devices, "sg13g2_test", "Q");
    ADD_FAILURE() << "no refusal";
  } catch (const std::runtime_error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("sg13g2_test pin Q"), std::string::npos) << message;
    EXPECT_NE(message.find(words), std::string::npos) << message;
  }
}

stage::VoltageTable grid(std::function<double(double, double)> value) {
  stage::VoltageTable table;
  table.what = "Q current";
  table.gateVoltages = table.pinVoltages = {0, 0.5, 1.0};
  for (double gate : table.gateVoltages)
    for (double pin : table.pinVoltages)
      table.values.push_back(value(gate, pin));
  return table;
}

}  // namespace

TEST(OutputStage, FindsThePlainInverter) {
  auto stage = findOutputStage(inverterOnQ(), "sg13g2_test", "Q");
  EXPECT_EQ(stage.gate, "net1");
  EXPECT_EQ(stage.nmos.name, "XN16");
  EXPECT_EQ(stage.pmos.name, "XP16");
}

TEST(OutputStage, RefusesOtherDrivers) {
  auto devices = inverterOnQ();
  devices[2].gate = "Q";
  expectRefused(devices, "XN15 has the pin on another terminal");

  devices = inverterOnQ();
  devices.push_back({"XN17", "Q", "net1", "VSS", "VSS", "sg13_lv_nmos", ""});
  expectRefused(devices, "2 n-channel and 1 p-channel");

  devices = inverterOnQ();
  devices.erase(devices.begin() + 1);
  expectRefused(devices, "1 n-channel and 0 p-channel");

  devices = inverterOnQ();
  devices[1].gate = "net2";
  expectRefused(devices, "different gates");

  devices = inverterOnQ();
  devices[0].source = "net9";
  expectRefused(devices, "XN16 has its source or bulk off VSS");

  devices = inverterOnQ();
  devices[1].model = "rppd";
  expectRefused(devices, "XP16 is a rppd");
}

TEST(OutputStage, ReadsTheKitNetlist) {
  if (!std::getenv("PDK_ROOT"))
    GTEST_FAIL() << "PDK_ROOT is not set";
  auto kit = locateKitFromEnvironment();
  auto devices = subcircuitDevices(kit.netlist, "sg13g2_dfrbp_1");
  auto q = findOutputStage(devices, "sg13g2_dfrbp_1", "Q");
  auto qn = findOutputStage(devices, "sg13g2_dfrbp_1", "Q_N");
  EXPECT_EQ(q.gate, "net1");
  EXPECT_EQ(q.nmos.name + " " + q.pmos.name, "XN16 XP16");
  EXPECT_EQ(qn.gate, "net5");
  EXPECT_EQ(qn.nmos.name + " " + qn.pmos.name, "XN14 XP14");
  EXPECT_NE(q.pmos.parameters.find("w=1.12u"), std::string::npos);
  EXPECT_THROW(subcircuitDevices(kit.netlist, "nokit_cell"), std::runtime_error);
}

TEST(StageGrid, AxisSpansBothMargins) {
  auto axis = stageAxis(1.2, 0.15, 31);
  ASSERT_EQ(axis.size(), 31u);
  EXPECT_NEAR(axis.front(), -0.15, 1e-15);
  EXPECT_NEAR(axis.back(), 1.35, 1e-15);
  EXPECT_NEAR(axis[1] - axis[0], 0.05, 1e-15);
  EXPECT_THROW(stageAxis(1.2, 0.15, 1), std::invalid_argument);
}

// A bilinear surface has no centre error; gate * pin * pin misses at the
// centre by a quarter of the square of the half step, times the gate
TEST(StageGrid, CentreErrorByHand) {
  auto bilinear = grid([](double gate, double pin) { return 1 + 2 * gate - pin + 3 * gate * pin; });
  std::vector<double> exact;
  for (double gate : {0.25, 0.75})
    for (double pin : {0.25, 0.75})
      exact.push_back(1 + 2 * gate - pin + 3 * gate * pin);
  EXPECT_NEAR(centreError(bilinear, exact), 0, 1e-15);

  auto curved = grid([](double gate, double pin) { return gate * pin * pin; });
  std::vector<double> centres;
  for (double gate : {0.25, 0.75})
    for (double pin : {0.25, 0.75})
      centres.push_back(gate * pin * pin);
  // largest |value| is 1; at gate 0.75 the error is 0.75 * 0.25^2
  EXPECT_NEAR(centreError(curved, centres), 0.75 * 0.0625, 1e-12);

  centres.pop_back();
  EXPECT_THROW(centreError(curved, centres), std::invalid_argument);
  centres.push_back(NAN);
  EXPECT_THROW(centreError(curved, centres), std::invalid_argument);
}

// Between the rails only: the points at -0.15 and 1.35 do not count
TEST(StageGrid, CapacitanceKeptAsOneValueUpToItsSpread) {
  stage::VoltageTable table;
  table.what = "Q pin capacitance";
  table.gateVoltages = table.pinVoltages = {-0.15, 0.6, 1.2, 1.35};
  auto fill = [&](double low, double high) {
    table.values.assign(16, 9.0);  // off the rails, ignored
    table.values[1 * 4 + 1] = low;
    table.values[1 * 4 + 2] = high;
    table.values[2 * 4 + 1] = low;
    table.values[2 * 4 + 2] = high;
  };

  fill(1.0, 1.0511);
  auto fit = keepCapacitance(table, 1.2, 0.05);
  EXPECT_TRUE(fit.table.constant());
  EXPECT_NEAR(fit.table.values[0], 1.02555, 1e-12);

  fill(1.0, 1.0514);
  fit = keepCapacitance(table, 1.2, 0.05);
  EXPECT_FALSE(fit.table.constant());
  EXPECT_NEAR(fit.spread, 0.0514 / 1.0257, 1e-9);

  fill(1.0514, 1.0);
  EXPECT_FALSE(keepCapacitance(table, 1.2, 0.05).table.constant());

  // a pin to ground part around zero, or below it, is never one value
  fill(-0.01, 0.01);
  EXPECT_FALSE(keepCapacitance(table, 1.2, 0.05).table.constant());
  fill(-1.0, -1.01);
  fit = keepCapacitance(table, 1.2, 0.05);
  EXPECT_FALSE(fit.table.constant());
  EXPECT_NEAR(fit.spread, 0.01 / 1.005, 1e-9);
}

// The clear arc keeps its delay and its slew from different side states;
// the waveform and its state go with the delay, in either order of the runs
TEST(KeepSlowest, WaveformFollowsTheKeptDelay) {
  PointRun clockLow, clockHigh;
  clockLow.values = {{"cell_fall:Q", 150e-12}, {"fall_transition:Q", 90e-12}};
  clockLow.waveforms["fall:Q"] = {"CLK=0,D=0", 0, 1.2, {1e-12}};
  clockHigh.values = {{"cell_fall:Q", 170e-12}, {"fall_transition:Q", 80e-12}};
  clockHigh.waveforms["fall:Q"] = {"CLK=1,D=0", 0, 1.2, {2e-12}};

  for (bool lowFirst : {true, false}) {
    PointRun kept;
    keepSlowest(kept, lowFirst ? clockLow : clockHigh);
    keepSlowest(kept, lowFirst ? clockHigh : clockLow);
    EXPECT_EQ(kept.values["cell_fall:Q"], 170e-12);
    EXPECT_EQ(kept.values["fall_transition:Q"], 90e-12);
    EXPECT_EQ(kept.waveforms["fall:Q"].sideState, "CLK=1,D=0");
    EXPECT_EQ(kept.waveforms["fall:Q"].times, std::vector<double>{2e-12});
  }

  // equal delays keep the first run's waveform, as the tables keep the first
  PointRun tie = clockLow;
  tie.values["cell_fall:Q"] = 170e-12;
  PointRun kept;
  keepSlowest(kept, clockHigh);
  keepSlowest(kept, tie);
  EXPECT_EQ(kept.waveforms["fall:Q"].sideState, "CLK=1,D=0");

  PointRun orphan;
  orphan.waveforms["rise:Q_N"] = {"-", 1.2, 0, {}};
  EXPECT_THROW(keepSlowest(kept, orphan), std::logic_error);
}
