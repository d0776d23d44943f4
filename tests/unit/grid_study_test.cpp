#include <gtest/gtest.h>

#include <cmath>
#include <functional>

#include "charact/grid_study.h"

using ubtau::charact::GridStudy;

namespace {

// Measurements of one table given by a function at every grid point and midpoint
GridStudy::Measured sample(const std::vector<double>& slews, const std::vector<double>& loads,
                           const std::function<double(double, double)>& value) {
  auto slewAxis = slews, loadAxis = loads;
  for (double mid : GridStudy::midpoints(slews))
    slewAxis.push_back(mid);
  for (double mid : GridStudy::midpoints(loads))
    loadAxis.push_back(mid);
  GridStudy::Measured measured;
  for (double slew : slewAxis)
    for (double load : loadAxis)
      measured[{slew, load}]["cell_rise:Q"] = value(slew, load);
  return measured;
}

}  // namespace

TEST(GridStudy, MidpointsAreRounded) {
  EXPECT_EQ(GridStudy::midpoints({0.0186, 0.0966, 0.174}), (std::vector<double>{0.0576, 0.1353}));
  EXPECT_TRUE(GridStudy::midpoints({0.5}).empty());
}

TEST(GridStudy, BilinearTableHasNoError) {
  std::vector<double> slews{0.1, 0.5, 2.0}, loads{0.001, 0.01, 0.1};
  auto errors = GridStudy::check(slews, loads, sample(slews, loads, [](double s, double l) {
    return 1 + 2 * s + 30 * l + 50 * s * l;
  }));
  ASSERT_FALSE(errors.empty());
  EXPECT_LT(errors.front().error(), 1e-12);
}

// A table whose corners all differ and that bends in both axes. The errors
// are checked against the value worked out from the four neighbours.
TEST(GridStudy, CurvedTableErrorsOffTheGridInBothAxes) {
  std::vector<double> slews{0.1, 0.5, 2.0}, loads{0.001, 0.01, 0.1};
  auto value = [](double s, double l) { return 1 + s * s + 100 * l * l + s * l; };
  auto errors = GridStudy::check(slews, loads, sample(slews, loads, value));
  // 2 x 3 slew midpoints, 3 x 2 load midpoints, 2 x 2 centres
  EXPECT_EQ(errors.size(), 16u);

  bool sawLastCentre = false;
  for (const auto& error : errors) {
    if (error.slewMidpoint && error.loadMidpoint && error.slew == 1.25 && error.load == 0.055) {
      sawLastCentre = true;
      double expected = (value(0.5, 0.01) + value(2.0, 0.01) + value(0.5, 0.1) + value(2.0, 0.1)) / 4;
      EXPECT_NEAR(error.interpolated, expected, 1e-12);
      EXPECT_NEAR(error.measured, value(1.25, 0.055), 1e-12);
      EXPECT_GT(error.error(), 0.015);
    }
  }
  EXPECT_TRUE(sawLastCentre);
  for (size_t i = 1; i < errors.size(); ++i)
    EXPECT_GE(errors[i - 1].error(), errors[i].error());
}

TEST(GridStudy, MissingPointFails) {
  std::vector<double> slews{0.1, 0.5}, loads{0.001, 0.01};
  auto measured = sample(slews, loads, [](double s, double l) { return s + l; });
  measured.erase({0.3, 0.0055});
  EXPECT_THROW(GridStudy::check(slews, loads, measured), std::runtime_error);
}

namespace {

ubtau::charact::MidpointError failingAt(double slew, double load, bool alongSlew, bool alongLoad) {
  ubtau::charact::MidpointError error;
  error.table = "cell_rise:Q";
  error.slew = slew;
  error.load = load;
  error.slewMidpoint = alongSlew;
  error.loadMidpoint = alongLoad;
  error.measured = 1;
  error.interpolated = 0.9;
  return error;
}

}  // namespace

TEST(GridStudy, CentreBendingWithLoadAddsOnlyALoad) {
  std::vector<double> slews{0.1, 0.5, 2.0}, loads{0.001, 0.01, 0.1};
  auto [addSlews, addLoads] = GridStudy::refinement(
      slews, loads, {failingAt(0.3, 0.0055, true, true), failingAt(0.1, 0.0055, false, true)});
  EXPECT_TRUE(addSlews.empty());
  EXPECT_EQ(addLoads, (std::set<double>{0.0055}));
}

TEST(GridStudy, CentreBendingWithSlewAddsOnlyASlew) {
  std::vector<double> slews{0.1, 0.5, 2.0}, loads{0.001, 0.01, 0.1};
  auto [addSlews, addLoads] = GridStudy::refinement(
      slews, loads, {failingAt(1.25, 0.055, true, true), failingAt(1.25, 0.1, true, false)});
  EXPECT_EQ(addSlews, (std::set<double>{1.25}));
  EXPECT_TRUE(addLoads.empty());
}

TEST(GridStudy, TwistedCentreAddsBoth) {
  std::vector<double> slews{0.1, 0.5, 2.0}, loads{0.001, 0.01, 0.1};
  auto [addSlews, addLoads] = GridStudy::refinement(slews, loads, {failingAt(1.25, 0.055, true, true)});
  EXPECT_EQ(addSlews, (std::set<double>{1.25}));
  EXPECT_EQ(addLoads, (std::set<double>{0.055}));
}
