#include <gtest/gtest.h>

#include <cmath>

#include "charact/search.h"

using ubtau::charact::atRail;
using ubtau::charact::Bisection;
using ubtau::charact::Capture;
using ubtau::charact::passesPushOut;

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
