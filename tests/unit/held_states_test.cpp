#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

#include "charact/characterizer.h"
#include "charact/held_states.h"

using namespace ubtau;
using namespace ubtau::charact;
using namespace ubtau::spice;

namespace {

constexpr double ps = 1e-12;

StateTiming timing(const std::string& state, std::vector<double> delays, std::vector<double> slews) {
  for (double& value : delays)
    value *= ps;
  for (double& value : slews)
    value *= ps;
  return {state, delays, slews};
}

using Names = std::vector<std::string>;

}  // namespace

TEST(HeldStates, ToleranceIsTheLargerOfStepAndShare) {
  EXPECT_DOUBLE_EQ(heldTolerance(100 * ps), 0.1 * ps);
  EXPECT_DOUBLE_EQ(heldTolerance(1000 * ps), 0.5 * ps);
  EXPECT_DOUBLE_EQ(heldTolerance(-1000 * ps), 0.5 * ps);
}

// Every state differs from the others at every corner of a 2 x 2 grid. C has
// the slowest delay at the first point and everywhere else; A the slowest
// slew from the second point on, so C comes in first and A after it, yet the
// answer is in fixed order. B is never slowest.
TEST(HeldStates, SlowestDelayAndSlowestSlewFromDifferentStates) {
  std::vector<StateTiming> states{timing("CLK=0,D=0", {100, 110, 120, 130}, {50, 70, 80, 90}),
                                  timing("CLK=0,D=1", {101, 111, 121, 131}, {51, 61, 71, 81}),
                                  timing("CLK=1,D=0", {105, 115, 125, 135}, {55, 60, 70, 80})};
  EXPECT_EQ(chooseHeldStates(states), (Names{"CLK=0,D=0", "CLK=1,D=0"}));
}

TEST(HeldStates, AStateNeverSlowestIsNotHeld) {
  std::vector<StateTiming> states{timing("CLK=0,D=0", {90, 91, 92, 93}, {40, 41, 42, 43}),
                                  timing("CLK=0,D=1", {100, 110, 120, 130}, {50, 60, 70, 80}),
                                  timing("CLK=1,D=0", {95, 96, 97, 98}, {45, 46, 47, 48})};
  EXPECT_EQ(chooseHeldStates(states), (Names{"CLK=0,D=1"}));
}

// A is held for the first point; at the second B is slower by just inside or
// just past the 0.1 ps step (delays near 100 ps) or the 0.05% share (near 1 ns)
TEST(HeldStates, NearTieAddsNoStateJustPastItDoes) {
  auto pair = [](double secondA, double secondB, bool onSlew) {
    std::vector<double> heldA{100, secondA}, heldB{90, secondB}, flatA{100, 100}, flatB{90, 90};
    if (onSlew)
      return std::vector<StateTiming>{timing("A", flatA, heldA), timing("B", flatB, heldB)};
    return std::vector<StateTiming>{timing("A", heldA, flatA), timing("B", heldB, flatB)};
  };
  for (bool onSlew : {false, true}) {
    EXPECT_EQ(chooseHeldStates(pair(100, 100.09, onSlew)), Names{"A"}) << onSlew;
    EXPECT_EQ(chooseHeldStates(pair(100, 100.11, onSlew)), (Names{"A", "B"})) << onSlew;
    EXPECT_EQ(chooseHeldStates(pair(1000, 1000.49, onSlew)), Names{"A"}) << onSlew;
    EXPECT_EQ(chooseHeldStates(pair(1000, 1000.51, onSlew)), (Names{"A", "B"})) << onSlew;
  }
}

// Unequal values pick the slower in either order; a near tie picks the first
// state in fixed order, whichever it is
TEST(HeldStates, BothOrders) {
  StateTiming slow = timing("slow", {120, 130}, {60, 70}), fast = timing("fast", {100, 110}, {50, 55});
  EXPECT_EQ(chooseHeldStates({slow, fast}), Names{"slow"});
  EXPECT_EQ(chooseHeldStates({fast, slow}), Names{"slow"});

  StateTiming first = timing("first", {120, 130}, {60, 70}), close = timing("close", {120.05, 130.05}, {60.05, 70.05});
  EXPECT_EQ(chooseHeldStates({first, close}), Names{"first"});
  EXPECT_EQ(chooseHeldStates({close, first}), Names{"close"});
}

TEST(HeldStates, OneStateIsHeld) {
  EXPECT_EQ(chooseHeldStates({timing("D=0>D=1", {100, 110}, {50, 60})}), Names{"D=0>D=1"});
}

TEST(HeldStates, RefusesMissingOrGarbledTimings) {
  EXPECT_THROW(chooseHeldStates({}), std::invalid_argument);
  EXPECT_THROW(chooseHeldStates({timing("A", {}, {})}), std::invalid_argument);
  EXPECT_THROW(chooseHeldStates({timing("A", {100, 110}, {50, 60}), timing("B", {100}, {50})}), std::invalid_argument);
  EXPECT_THROW(chooseHeldStates({timing("A", {100, 110}, {50, 60}), timing("B", {100, 110}, {50})}),
               std::invalid_argument);
  EXPECT_THROW(chooseHeldStates({timing("A", {100, NAN}, {50, 60})}), std::invalid_argument);
  EXPECT_THROW(chooseHeldStates({timing("A", {100, 110}, {50, INFINITY})}), std::invalid_argument);
  EXPECT_THROW(chooseHeldStates({timing("A", {100, 110}, {50, 60}), timing("A", {120, 130}, {50, 60})}),
               std::invalid_argument);
}

// Collection of every state's run at every grid point

namespace {

PointRun clearRun(const std::string& state, double delay, double slew) {
  PointRun run;
  run.values = {{"cell_fall:Q", delay}, {"fall_transition:Q", slew}, {"fall_power:Q", 1e-15}};
  run.waveforms["fall:Q"] = {state, 0, 1.2, {delay}};
  return run;
}

}  // namespace

TEST(CollectRuns, EveryStateAtEveryPoint) {
  std::map<std::string, EdgeRuns> edges;
  collectRuns(edges, {clearRun("CLK=0,D=0", 150e-12, 90e-12), clearRun("CLK=1,D=0", 170e-12, 80e-12)}, 0);
  collectRuns(edges, {clearRun("CLK=0,D=0", 160e-12, 95e-12), clearRun("CLK=1,D=0", 175e-12, 85e-12)}, 1);
  ASSERT_EQ(edges.size(), 1u);
  const auto& edge = edges.at("fall:Q");
  ASSERT_EQ(edge.timings.size(), 2u);
  EXPECT_EQ(edge.timings[0].state, "CLK=0,D=0");
  EXPECT_EQ(edge.timings[0].delays, (std::vector<double>{150e-12, 160e-12}));
  EXPECT_EQ(edge.timings[0].slews, (std::vector<double>{90e-12, 95e-12}));
  EXPECT_EQ(edge.timings[1].state, "CLK=1,D=0");
  EXPECT_EQ(edge.timings[1].delays, (std::vector<double>{170e-12, 175e-12}));
  ASSERT_EQ(edge.waveforms[1].size(), 2u);
  EXPECT_EQ(edge.waveforms[1][1].sideState, "CLK=1,D=0");
  EXPECT_EQ(edge.waveforms[1][1].times, std::vector<double>{175e-12});
}

TEST(CollectRuns, RefusesAChangedStateSetOrAMissingFigure) {
  std::map<std::string, EdgeRuns> edges;
  collectRuns(edges, {clearRun("CLK=0,D=0", 150e-12, 90e-12), clearRun("CLK=1,D=0", 170e-12, 80e-12)}, 0);

  auto newState = edges;
  EXPECT_THROW(collectRuns(newState, {clearRun("CLK=0,D=0", 1, 1), clearRun("CLK=0,D=1", 1, 1)}, 1),
               std::logic_error);
  auto twice = edges;
  EXPECT_THROW(collectRuns(twice, {clearRun("CLK=0,D=0", 1, 1), clearRun("CLK=0,D=0", 1, 1)}, 1), std::logic_error);
  auto missing = edges;
  EXPECT_THROW(collectRuns(missing, {clearRun("CLK=0,D=0", 1, 1)}, 1), std::logic_error);

  PointRun noSlew = clearRun("CLK=0,D=0", 1, 1);
  noSlew.values.erase("fall_transition:Q");
  std::map<std::string, EdgeRuns> fresh;
  EXPECT_THROW(collectRuns(fresh, {noSlew}, 0), std::logic_error);
}
