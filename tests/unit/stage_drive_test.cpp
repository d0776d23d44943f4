#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "ceff/sink_timing.h"
#include "sample_trees.h"
#include "sim/network.h"
#include "sim/transient.h"
#include "stage/stage_model.h"

using namespace ubtau;
using ceff::Edge;

namespace {

constexpr double pico = 1e-12, femto = 1e-15;
constexpr double vdd = 1.2;


stage::VoltageTable constant(const std::string& what, double value) {
  stage::VoltageTable table;
  table.what = what;
  table.values = {value};
  return table;
}

// A resistor from a source at vdd - Vgate: I = (vdd - Vgate - V) / R, which
// bilinear interpolation holds exactly on a two-by-two table
stage::StageModel resistorStage(double resistance, double highestPin = vdd + 0.15) {
  stage::StageModel model;
  model.stage.pin = "Q";
  model.current.what = "Q current";
  model.current.gateVoltages = {-0.15, vdd + 0.15};
  model.current.pinVoltages = {-0.15, highestPin};
  for (double gate : model.current.gateVoltages)
    for (double pin : model.current.pinVoltages)
      model.current.values.push_back((vdd - gate - pin) / resistance);
  model.drainCapacitance = constant("Q drain capacitance", 0);
  model.gateDrainCapacitance = constant("Q gate-drain capacitance", 0);
  return model;
}

// The gate crosses every kept level within one femtosecond of `at`. Its
// swing is set so that the last kept level, where it then holds, is the rail.
stage::GateWaveform gateStep(double at, bool rises) {
  std::vector<double> times;
  for (double share : stage::waveformLevels())
    times.push_back(at + share * 1e-15);
  double swing = vdd / stage::waveformLevels().back();
  return stage::GateWaveform(times, rises ? 0.0 : vdd, rises ? swing : vdd - swing);
}

}  // namespace

// The stage against the linear solver

TEST(StageDrive, ResistorToTheRailTimesLikeAStepBehindIt) {
  double resistance = 2000, at = 40 * pico;
  auto tree = samples::oneSink(20 * femto, 1000, 100 * femto);
  auto model = resistorStage(resistance);
  for (Edge edge : {Edge::rise, Edge::fall}) {
    auto gate = gateStep(at, edge == Edge::fall);
    auto staged = ceff::timeSinksThroughStage(tree, model, gate, vdd, edge);
    auto linear = ceff::timeSinks(tree, ceff::RampFit{resistance, at, 0, false}, edge);

    // both hold their local error to 1e-6 of the swing a step; the gate's femtosecond is far below that
    ASSERT_EQ(staged.sinks.size(), 1u);
    EXPECT_EQ(staged.sinks[0].pin, "s1:D");
    EXPECT_EQ(staged.driver.pin, "drv:Q");
    EXPECT_NEAR(staged.sinks[0].delay, linear.sinks[0].delay, 1e-4 * linear.sinks[0].delay);
    EXPECT_NEAR(staged.sinks[0].slew, linear.sinks[0].slew, 1e-4 * linear.sinks[0].slew);
    EXPECT_NEAR(staged.driver.delay, linear.driver.delay, 1e-4 * linear.driver.delay);
    EXPECT_NEAR(staged.driver.slew, linear.driver.slew, 1e-4 * linear.driver.slew);

    // a hand figure too: the far node of 3 kohm and 120 fF is 10 ps off its lumped ln 2 RC
    EXPECT_GT(staged.sinks[0].delay, at + 0.5 * 2000 * 120 * femto);
    EXPECT_LT(staged.sinks[0].delay, at + 3000 * 120 * femto);
  }
}

TEST(StageDrive, DrainCapacitanceLoadsTheRootLikeTheTreesOwn) {
  double resistance = 1500, at = 10 * pico;
  auto model = resistorStage(resistance);
  model.drainCapacitance = constant("Q drain capacitance", 30 * femto);
  auto gate = gateStep(at, true);
  auto tree = samples::oneSink(20 * femto, 800, 60 * femto);
  auto staged = ceff::timeSinksThroughStage(tree, model, gate, vdd, Edge::fall);
  auto lumped = samples::oneSink(50 * femto, 800, 60 * femto);
  auto linear = ceff::timeSinks(lumped, ceff::RampFit{resistance, at, 0, false}, Edge::fall);
  EXPECT_NEAR(staged.sinks[0].delay, linear.sinks[0].delay, 1e-4 * linear.sinks[0].delay);
  EXPECT_NEAR(staged.sinks[0].slew, linear.sinks[0].slew, 1e-4 * linear.sinks[0].slew);

  // without it the sink comes far earlier, so the test can see the capacitance
  model.drainCapacitance = constant("Q drain capacitance", 0);
  auto bare = ceff::timeSinksThroughStage(tree, model, gate, vdd, Edge::fall);
  EXPECT_LT(bare.sinks[0].delay, 0.9 * staged.sinks[0].delay);
}

// A gate step through Cgd into the isolated root shares its charge: the pin
// moves by the swing times Cgd over all the root's capacitance
TEST(StageDrive, GateCouplingSharesItsChargeWithThePin) {
  auto model = resistorStage(1e15);
  double coupling = 2 * femto, root = 20 * femto;
  model.gateDrainCapacitance = constant("Q gate-drain capacitance", coupling);
  auto gate = gateStep(5 * pico, true);
  ceff::StageDrive drive(model, gate, vdd);

  sim::Network network;
  network.name = {"drv:Q", "s1:D"};
  network.parent = {-1, 0};
  network.conductance = {0, 1e-15};
  network.capacitance = {root, 10 * femto};
  network.shunt = {0, 0};
  sim::Transient transient(network, drive, 1 * pico);
  double start = NAN, end = NAN;
  transient.run([&](const sim::StepView& step) {
    if (std::isnan(start))
      start = step.voltage0[0];
    end = step.voltage1[0];
    return true;
  });
  EXPECT_NEAR(start, vdd, 1e-9);
  EXPECT_NEAR(end - start, vdd * coupling / (coupling + root), 1e-4 * vdd);
}

// Refusals

TEST(StageDrive, ARootShortOfItsNewtonCountFailsWithItsValues) {
  auto tree = samples::oneSink(20 * femto, 1000, 100 * femto);
  auto model = resistorStage(2000);
  model.drainCapacitance.what = "Q drain capacitance";
  auto gate = gateStep(40 * pico, false);

  auto passed = ceff::timeSinksThroughStage(tree, model, gate, vdd, Edge::rise);
  ASSERT_GE(passed.newtonMost, 2);

  sim::TransientOptions options;
  options.newtonLimit = passed.newtonMost;
  EXPECT_NO_THROW(ceff::timeSinksThroughStage(tree, model, gate, vdd, Edge::rise, options));
  options.newtonLimit = passed.newtonMost - 1;
  try {
    ceff::timeSinksThroughStage(tree, model, gate, vdd, Edge::rise, options);
    FAIL() << "a root one iteration short converged";
  } catch (const sim::RootError& error) {
    std::string text = error.what();
    EXPECT_NE(text.find("did not converge in " + std::to_string(options.newtonLimit) + " Newton"), std::string::npos)
        << text;
    EXPECT_NE(text.find(" V, residual "), std::string::npos) << text;
    EXPECT_NE(text.find("bracket"), std::string::npos) << text;
  }
}

TEST(StageDrive, APinThatLeavesTheCurrentTableFails) {
  auto tree = samples::oneSink(20 * femto, 1000, 100 * femto);
  auto model = resistorStage(2000, 0.6);
  EXPECT_THROW(ceff::timeSinksThroughStage(tree, model, gateStep(40 * pico, false), vdd, Edge::rise), sim::RootError);
}

TEST(StageDrive, AGateThatMovesWithTheOutputIsRefused) {
  auto tree = samples::oneSink(20 * femto, 1000, 100 * femto);
  auto model = resistorStage(2000);
  EXPECT_THROW(ceff::timeSinksThroughStage(tree, model, gateStep(40 * pico, true), vdd, Edge::rise),
               std::invalid_argument);
  EXPECT_THROW(ceff::timeSinksThroughStage(tree, model, gateStep(40 * pico, false), vdd, Edge::fall),
               std::invalid_argument);
}

TEST(StageDrive, AConstantCurrentIsRefused) {
  auto model = resistorStage(2000);
  model.current = constant("Q current", 1e-4);
  auto gate = gateStep(40 * pico, false);
  EXPECT_THROW(ceff::StageDrive(model, gate, vdd), stage::StageError);
}

TEST(HeldStates, EachPinKeepsTheLatestDelayAndSlowestSlewInBothOrders) {
  ceff::TreeTiming early{{"drv:Q_N", 207.5e-12, 46.2e-12}, {{"s1:D", 207.9e-12, 46.2e-12}}, 4};
  ceff::TreeTiming late{{"drv:Q_N", 209.5e-12, 36.4e-12}, {{"s1:D", 209.9e-12, 36.4e-12}}, 7};
  for (bool earlyFirst : {true, false}) {
    ceff::TreeTiming kept;
    ceff::keepSlowest(kept, earlyFirst ? early : late);
    ceff::keepSlowest(kept, earlyFirst ? late : early);
    EXPECT_EQ(kept.driver.delay, 209.5e-12);
    EXPECT_EQ(kept.driver.slew, 46.2e-12);
    ASSERT_EQ(kept.sinks.size(), 1u);
    EXPECT_EQ(kept.sinks[0].delay, 209.9e-12);
    EXPECT_EQ(kept.sinks[0].slew, 46.2e-12);
    EXPECT_EQ(kept.newtonMost, 7);
  }

  ceff::TreeTiming kept;
  ceff::keepSlowest(kept, early);
  auto otherPin = late;
  otherPin.sinks[0].pin = "s2:D";
  EXPECT_THROW(ceff::keepSlowest(kept, otherPin), std::logic_error);
  auto fewer = late;
  fewer.sinks.clear();
  EXPECT_THROW(ceff::keepSlowest(kept, fewer), std::logic_error);
}
