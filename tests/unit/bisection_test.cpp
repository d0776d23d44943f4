#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <string>
#include <vector>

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

// The steps reach the resolution and one fewer would not, in either
// direction of the bracket; exactly on it, the resolution is reached
TEST(Bisection, StepsForAResolution) {
  using ubtau::charact::bisectionSteps;
  EXPECT_EQ(bisectionSteps(1.0, -1.0, 2.0 / 1024), 10);
  EXPECT_EQ(bisectionSteps(1.0, -1.0, 2.0 / 1024 * (1 - 1e-9)), 11);
  EXPECT_EQ(bisectionSteps(-1.0, 1.0, 2.0 / 1024 * (1 + 1e-9)), 10);
  // the kit's largest slews: an 18 ns bracket to 0.5 ps takes 16 halvings
  int steps = bisectionSteps(8.96e-9, -8.96e-9, 0.5e-12);
  EXPECT_EQ(steps, 16);
  EXPECT_LE(std::ldexp(17.92e-9, -steps), 0.5e-12);
  EXPECT_GT(std::ldexp(17.92e-9, -(steps - 1)), 0.5e-12);
  // one halving at least, however coarse the resolution
  EXPECT_EQ(bisectionSteps(1.0, 0.0, 5.0), 1);
  Bisection search(1.0, -1.0, bisectionSteps(1.0, -1.0, 0.01));
  search.run([](double x) { return x >= 0.3141; }, "test");
  EXPECT_LE(search.passing() - search.failing(), 0.01);
}

TEST(Bisection, StepsRefuseNoResolutionOrNoBracket) {
  using ubtau::charact::bisectionSteps;
  EXPECT_THROW(bisectionSteps(1.0, -1.0, 0.0), std::invalid_argument);
  EXPECT_THROW(bisectionSteps(1.0, -1.0, -1e-12), std::invalid_argument);
  EXPECT_THROW(bisectionSteps(1.0, -1.0, NAN), std::invalid_argument);
  EXPECT_THROW(bisectionSteps(1.0, -1.0, INFINITY), std::invalid_argument);
  EXPECT_THROW(bisectionSteps(1.0, 1.0, 1e-12), std::invalid_argument);
  EXPECT_THROW(bisectionSteps(NAN, 1.0, 1e-12), std::invalid_argument);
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

namespace {

using ubtau::charact::TableGuess;

struct Search {
  double found;
  double passing, failing;
  int simulations;
};

// A pass test that flips at `flip`, on the side of `passingEnd`
std::function<bool(double)> flipsAt(double flip, double passingEnd) {
  if (passingEnd > flip)
    return [flip](double x) { return x >= flip; };
  return [flip](double x) { return x <= flip; };
}

Search plain(double passing, double failing, double flip) {
  Bisection search(passing, failing, 10);
  double found = search.run(flipsAt(flip, passing), "test");
  return {found, search.passing(), search.failing(), search.simulations()};
}

Search guessed(double passing, double failing, double flip, double guess, int level = 6) {
  Bisection search(passing, failing, 10);
  double found = search.run(flipsAt(flip, passing), "test", guess, level);
  return {found, search.passing(), search.failing(), search.simulations()};
}

// The brackets of the characteriser's searches: a constraint's, the same
// turned round, and a pulse width's from 1 ps
const std::vector<std::pair<double, double>> brackets{
    {6.5e-10, -6.5e-10}, {-6.5e-10, 6.5e-10}, {1.2e-9, 1e-12}};

}  // namespace

// Every interval of the guess, and guesses past either end, give the plain
// run's result and final bracket to the bit, with flips near both ends, in
// the middle and on a grid point of the guess level
TEST(BisectionWithGuess, AgreesWithThePlainRunFromEveryInterval) {
  for (auto [passing, failing] : brackets) {
    double width = passing - failing;
    for (double share : {0.004, 0.3141, 0.5, 0.75, 40.0 / 64, 0.9993}) {
      double flip = failing + share * width;
      auto expected = plain(passing, failing, flip);
      std::vector<double> guesses{failing - 3 * width, passing + 3 * width, failing, passing, -1e300, 1e300};
      for (int k = 0; k < 64; ++k)
        guesses.push_back(failing + (k + 0.5) / 64 * width);
      for (double guess : guesses) {
        auto got = guessed(passing, failing, flip, guess);
        EXPECT_EQ(got.found, expected.found) << passing << " " << share << " " << guess;
        EXPECT_EQ(got.passing, expected.passing) << passing << " " << share << " " << guess;
        EXPECT_EQ(got.failing, expected.failing) << passing << " " << share << " " << guess;
      }
    }
  }
}

// A guess in the flip's own interval costs the generous end, the interval's
// two ends and the halvings left: 13 - level runs where plain takes 12
TEST(BisectionWithGuess, ExactGuessTakesThirteenLessLevelRuns) {
  for (auto [passing, failing] : brackets)
    for (int level : {3, 6, 8}) {
      double flip = failing + 0.3141 * (passing - failing);
      auto expected = plain(passing, failing, flip);
      auto got = guessed(passing, failing, flip, flip, level);
      EXPECT_EQ(got.found, expected.found) << passing << " " << level;
      EXPECT_EQ(got.simulations, 13 - level) << passing << " " << level;
      EXPECT_EQ(expected.simulations, 12);
    }
}

// Each interval walked costs one run, but the first step up is free: the
// failing end it needs is the passing end that just failed
TEST(BisectionWithGuess, EachIntervalWalkedCostsOneRun) {
  const double passing = 6.5e-10, failing = -6.5e-10, width = passing - failing;
  double flip = failing + (20.5 / 64) * width;
  EXPECT_EQ(guessed(passing, failing, flip, flip).simulations, 7);
  EXPECT_EQ(guessed(passing, failing, flip, flip + width / 64).simulations, 8);
  EXPECT_EQ(guessed(passing, failing, flip, flip + 5 * width / 64).simulations, 12);
  EXPECT_EQ(guessed(passing, failing, flip, flip - width / 64).simulations, 7);
  EXPECT_EQ(guessed(passing, failing, flip, flip - 5 * width / 64).simulations, 11);
}

// A level past the step count walks the final bracket itself
TEST(BisectionWithGuess, LevelPastTheStepsIsTheStepCount) {
  Bisection plainRun(1.0, -1.0, 4), guessedRun(1.0, -1.0, 4);
  double expected = plainRun.run(flipsAt(0.3141, 1.0), "test");
  EXPECT_EQ(guessedRun.run(flipsAt(0.3141, 1.0), "test", 0.3, 6), expected);
  EXPECT_EQ(guessedRun.failing(), plainRun.failing());
}

// The tight end is refused when the walk reaches it and it passes, from a
// guess anywhere; the generous end is refused first when it fails
TEST(BisectionWithGuess, BracketThatDoesNotHoldIsRefusedWithThePlace) {
  const std::string where = "ff_async_constraint.sp: recovery of RESET_B, slew 1.86e-11 s, clock slew 2.5e-09 s";
  auto message = [&](bool passes, double guess) {
    Bisection search(6.5e-10, -6.5e-10, 10);
    try {
      search.run([&](double) { return passes; }, where, guess, 6);
    } catch (const std::runtime_error& error) {
      return std::string(error.what());
    }
    return std::string("no refusal");
  };
  for (double guess : {-6.5e-10, 0.0, 6.4e-10, 1.0}) {
    EXPECT_EQ(message(true, guess), where + ": the tight end -6.5e-10 s passes; widen the search") << guess;
    EXPECT_EQ(message(false, guess), where + ": the generous end 6.5e-10 s does not pass") << guess;
  }

  // the pulse bracket, its generous end above
  Bisection pulse(1.2e-9, 1e-12, 10);
  try {
    pulse.run([](double) { return true; }, "ff_clock_pulse.sp: clock high pulse", 5e-10, 6);
    ADD_FAILURE() << "a tight end that passes was taken";
  } catch (const std::runtime_error& error) {
    EXPECT_STREQ(error.what(), "ff_clock_pulse.sp: clock high pulse: the tight end 1e-12 s passes; widen the search");
  }
}

// A guess that is no number is refused before any run, naming the place
TEST(BisectionWithGuess, RefusesAGuessThatIsNoNumberOrABadLevel) {
  for (double guess : {double(NAN), double(INFINITY), -double(INFINITY)}) {
    Bisection search(1.0, -1.0, 10);
    int calls = 0;
    try {
      search.run(
          [&](double) {
            ++calls;
            return true;
          },
          "setup of D rising", guess, 6);
      ADD_FAILURE() << "guess " << guess << " was taken";
    } catch (const std::invalid_argument& error) {
      EXPECT_EQ(std::string(error.what()).rfind("setup of D rising: a search cannot start from the guess ", 0), 0u)
          << error.what();
    }
    EXPECT_EQ(calls, 0) << guess;
  }
  for (int level : {0, -1, 17}) {
    Bisection search(1.0, -1.0, 10);
    EXPECT_THROW(search.run(flipsAt(0.2, 1.0), "test", 0.2, level), std::invalid_argument) << level;
  }
}

// The plane through three neighbours in the body of a 2-D table, one
// neighbour on its first row and column, nothing at its first point
TEST(TableGuess, PlaneReadsOnlyItsNeighbours) {
  auto guess = TableGuess::plane(3, 4);
  EXPECT_EQ(guess.size(), 12u);
  std::vector<double> values(12, NAN);
  EXPECT_FALSE(guess.at(values, 0).has_value());
  EXPECT_TRUE(guess.sources(0).empty());

  values[0] = 1.0;
  EXPECT_EQ(guess.sources(1), (std::vector<size_t>{0}));
  EXPECT_EQ(guess.at(values, 1), 1.0);
  EXPECT_EQ(guess.sources(4), (std::vector<size_t>{0}));
  EXPECT_EQ(guess.at(values, 4), 1.0);

  values[1] = 3.0;
  values[4] = 2.0;
  EXPECT_EQ(guess.sources(5), (std::vector<size_t>{0, 1, 4}));
  EXPECT_EQ(guess.at(values, 5), 4.0);
  values[1] = 2.0;
  values[4] = 3.0;
  EXPECT_EQ(guess.at(values, 5), 4.0);
  EXPECT_EQ(guess.sources(11), (std::vector<size_t>{6, 7, 10}));
  EXPECT_EQ(guess.sources(8), (std::vector<size_t>{4}));
  EXPECT_EQ(guess.sources(3), (std::vector<size_t>{2}));
}

// The line through the last two points, its second point from the first
TEST(TableGuess, LineThroughTheLastTwo) {
  auto guess = TableGuess::line(5);
  std::vector<double> values{1.0, 3.0, NAN, NAN, NAN};
  EXPECT_FALSE(guess.at(values, 0).has_value());
  EXPECT_EQ(guess.at(values, 1), 1.0);
  EXPECT_EQ(guess.sources(2), (std::vector<size_t>{0, 1}));
  EXPECT_EQ(guess.at(values, 2), 5.0);
  values = {0, 0, 3.0, 1.0, NAN};
  EXPECT_EQ(guess.at(values, 4), -1.0);
}

TEST(TableGuess, RefusesAnotherSizeOrAPointPastTheEnd) {
  auto guess = TableGuess::plane(3, 3);
  EXPECT_THROW(guess.at(std::vector<double>(8), 4), std::logic_error);
  EXPECT_THROW(guess.sources(9), std::out_of_range);
  EXPECT_THROW(TableGuess::line(0), std::invalid_argument);
  EXPECT_THROW(TableGuess::plane(3, 0), std::invalid_argument);
}
