#include <gtest/gtest.h>

#include <cmath>

#include "charact/search.h"

using ubtau::charact::atRail;
using ubtau::charact::Bisection;
using ubtau::charact::Capture;
using ubtau::charact::passesPushOut;
using ubtau::charact::PushOutTest;

TEST(PushOut, TenPercentIsTheLimit) {
  Capture capture{true, 110e-12};
  EXPECT_TRUE(passesPushOut(capture, 100e-12));
  capture.delay = 110e-12 * (1 + 1e-9);
  EXPECT_FALSE(passesPushOut(capture, 100e-12));
  capture.delay = 90e-12;
  EXPECT_TRUE(passesPushOut(capture, 100e-12));
}

TEST(PushOut, UnsettledOrSilentOutputFails) {
  EXPECT_FALSE(passesPushOut(Capture{false, 100e-12}, 100e-12));
  EXPECT_FALSE(passesPushOut(Capture{true, NAN}, 100e-12));
}

TEST(PushOut, RailIsTenPercentOfTheSwing) {
  EXPECT_TRUE(atRail(1.08, true, 1.2));
  EXPECT_FALSE(atRail(1.08 - 1e-9, true, 1.2));
  EXPECT_TRUE(atRail(0.12, false, 1.2));
  EXPECT_FALSE(atRail(0.12 + 1e-9, false, 1.2));
}

TEST(Bisection, FixedStepsFromAPassingEnd) {
  const double boundary = 0.3141;
  int calls = 0;
  Bisection search(1.0, -1.0, 10);
  double found = search.run(
      [&](double x) {
        ++calls;
        return x >= boundary;
      },
      "test");
  EXPECT_EQ(calls, 12);
  EXPECT_EQ(search.simulations(), 12);
  EXPECT_GE(found, boundary);
  EXPECT_LE(found - boundary, 2.0 / 1024);
}

TEST(Bisection, OneStepMoreHalvesTheResolution) {
  auto run = [](int steps) {
    Bisection search(1.0, 0.0, steps);
    return search.run([](double x) { return x >= 0.4; }, "test");
  };
  EXPECT_DOUBLE_EQ(run(1), 0.5);
  EXPECT_DOUBLE_EQ(run(2), 0.5);
  EXPECT_DOUBLE_EQ(run(3), 0.5);
  EXPECT_DOUBLE_EQ(run(4), 0.4375);
}

TEST(Bisection, WorksDownwardAsWell) {
  Bisection search(-1.0, 1.0, 12);
  double found = search.run([](double x) { return x <= -0.2; }, "test");
  EXPECT_LE(found, -0.2);
  EXPECT_GE(found, -0.2 - 2.0 / 4096);
}

TEST(Bisection, BracketThatDoesNotHoldFails) {
  Bisection passingBoth(1.0, -1.0, 8);
  EXPECT_THROW(passingBoth.run([](double) { return true; }, "test"), std::runtime_error);
  Bisection failingBoth(1.0, -1.0, 8);
  EXPECT_THROW(failingBoth.run([](double) { return false; }, "test"), std::runtime_error);
}

TEST(Bisection, RefusesNoStepsOrNoWidth) {
  EXPECT_THROW(Bisection(1.0, 0.0, 0), std::invalid_argument);
  EXPECT_THROW(Bisection(1.0, 1.0, 4), std::invalid_argument);
}

// A pass test that flips at a known value, searched from the passing side
// below it and from above it: the result passes, lies within one final
// bracket of the flip, and the final bracket straddles the flip.
TEST(Bisection, FindsTheFlipWithinOneStepFromEitherSide) {
  const double flip = 0.3141;
  Bisection fromAbove(1.0, -1.0, 10);
  double above = fromAbove.run([&](double x) { return x >= flip; }, "test");
  EXPECT_DOUBLE_EQ(fromAbove.resolution(), 2.0 / 1024);
  EXPECT_GE(above, flip);
  EXPECT_LE(above - flip, fromAbove.resolution());
  EXPECT_EQ(above, fromAbove.passing());
  EXPECT_LT(fromAbove.failing(), flip);
  EXPECT_DOUBLE_EQ(fromAbove.passing() - fromAbove.failing(), fromAbove.resolution());

  Bisection fromBelow(-1.0, 1.0, 10);
  double below = fromBelow.run([&](double x) { return x <= flip; }, "test");
  EXPECT_LE(below, flip);
  EXPECT_LE(flip - below, fromBelow.resolution());
  EXPECT_GT(fromBelow.failing(), flip);
  EXPECT_DOUBLE_EQ(fromBelow.failing() - fromBelow.passing(), fromBelow.resolution());
}

// A search one step short of a wanted resolution reports a coarser one and
// ends on a bracket wider than wanted; one step more reaches it.
TEST(Bisection, OneStepShortDoesNotClaimTheResolution) {
  const double wanted = 2.0 / 1024;
  auto flipsAt = [](double x) { return x >= 0.3141; };
  Bisection enough(1.0, -1.0, 10);
  enough.run(flipsAt, "test");
  EXPECT_DOUBLE_EQ(enough.resolution(), wanted);
  EXPECT_LE(enough.passing() - enough.failing(), wanted);

  Bisection oneShort(1.0, -1.0, 9);
  oneShort.run(flipsAt, "test");
  EXPECT_GT(oneShort.resolution(), wanted);
  EXPECT_DOUBLE_EQ(oneShort.resolution(), 2 * wanted);
  EXPECT_GT(oneShort.passing() - oneShort.failing(), wanted);
  EXPECT_EQ(oneShort.simulations(), 11);
}

// A bracket that does not hold is refused with the pin and point of the
// search in the message, and the end in seconds
TEST(Bisection, RefusalNamesPinAndPoint) {
  const std::string where = "ff_data_constraint.sp: setup of D rising, data slew 1.86e-11 s, clock slew 2.5e-09 s";
  auto message = [&](bool passes) {
    Bisection search(6.5e-10, -6.5e-10, 10);
    try {
      search.run([&](double) { return passes; }, where);
    } catch (const std::runtime_error& error) {
      return std::string(error.what());
    }
    return std::string("no refusal");
  };
  auto bothPass = message(true), bothFail = message(false);
  EXPECT_EQ(bothPass, where + ": the tight end -6.5e-10 s passes; widen the search");
  EXPECT_EQ(bothFail, where + ": the generous end 6.5e-10 s does not pass");
}

// The first point sets each output's reference; later ones are held to 10%
// of their own output's reference, in either output
TEST(PushOutTest, FirstPointSetsEachOutputsReference) {
  PushOutTest test;
  EXPECT_TRUE(test({{true, 100e-12}, {true, 80e-12}}));
  EXPECT_EQ(test.references(), (std::vector<double>{100e-12, 80e-12}));
  EXPECT_TRUE(test({{true, 110e-12}, {true, 88e-12}}));
  EXPECT_FALSE(test({{true, 105e-12}, {true, 88e-12 * (1 + 1e-9)}}));
  EXPECT_FALSE(test({{true, 110e-12 * (1 + 1e-9)}, {true, 80e-12}}));
  EXPECT_FALSE(test({{false, 100e-12}, {true, 80e-12}}));
  EXPECT_FALSE(test({{true, 100e-12}, {true, NAN}}));
  EXPECT_EQ(test.references(), (std::vector<double>{100e-12, 80e-12}));
}

TEST(PushOutTest, UnsettledFirstPointFailsAndSetsNothing) {
  PushOutTest test;
  EXPECT_FALSE(test({{true, 100e-12}, {false, 80e-12}}));
  EXPECT_TRUE(test.references().empty());
  EXPECT_FALSE(test({{true, NAN}, {true, 80e-12}}));
  EXPECT_TRUE(test.references().empty());
}

TEST(PushOutTest, RefusesNoOutputsOrAnotherCount) {
  PushOutTest test;
  EXPECT_THROW(test({}), std::invalid_argument);
  EXPECT_TRUE(test({{true, 100e-12}}));
  EXPECT_THROW(test({{true, 100e-12}, {true, 100e-12}}), std::logic_error);
}

namespace {

// Times at which a pulse of the given shape crosses half the swing
std::pair<double, double> halfSwingCrossings(const ubtau::charact::PulseShape& shape) {
  double slope = shape.peak / shape.rise;
  double up = 0.5 / slope;
  double down = shape.rise + shape.flat + (shape.peak - 0.5) / slope;
  return {up, down};
}

}  // namespace

TEST(PulseShape, FullSwingAndRuntKeepTheWidth) {
  using ubtau::charact::pulseShape;
  const double ramp = 100e-12;
  for (double width : {250e-12, 100e-12 * (1 + 1e-9), 100e-12 * (1 - 1e-9), 40e-12, 1e-12}) {
    auto shape = pulseShape(width, ramp);
    auto [up, down] = halfSwingCrossings(shape);
    EXPECT_NEAR(down - up, width, 1.01e-13) << width;
    EXPECT_LE(shape.peak, 1.0);
    EXPECT_GT(shape.peak, 0.5);
  }
  EXPECT_DOUBLE_EQ(pulseShape(250e-12, ramp).peak, 1.0);
  EXPECT_NEAR(pulseShape(40e-12, ramp).peak, 0.7, 1e-12);
  EXPECT_THROW(pulseShape(0, ramp), std::invalid_argument);
}
