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

ubtau::charact::MidpointError offBy(double slew, double load, bool alongSlew, bool alongLoad, double error) {
  ubtau::charact::MidpointError midpoint;
  midpoint.table = "cell_rise:Q";
  midpoint.slew = slew;
  midpoint.load = load;
  midpoint.slewMidpoint = alongSlew;
  midpoint.loadMidpoint = alongLoad;
  midpoint.measured = 100e-12;
  midpoint.interpolated = 100e-12 - error;
  return midpoint;
}

// Every midpoint of a 2 x 2 grid: the centre is 3 ps off, its load edges
// and its slew edges as given
std::vector<ubtau::charact::MidpointError> cell(double loadEdges, double slewEdges) {
  return {offBy(0.3, 0.0055, true, true, 3e-12),     offBy(0.1, 0.0055, false, true, loadEdges),
          offBy(0.5, 0.0055, false, true, loadEdges), offBy(0.3, 0.001, true, false, slewEdges),
          offBy(0.3, 0.01, true, false, slewEdges)};
}

}  // namespace

TEST(GridStudy, CentreBendingWithLoadAddsOnlyALoad) {
  auto [addSlews, addLoads] = GridStudy::refinement({0.1, 0.5}, {0.001, 0.01}, cell(1.4e-12, 0.2e-12), 0.015);
  EXPECT_TRUE(addSlews.empty());
  EXPECT_EQ(addLoads, (std::set<double>{0.0055}));
}

TEST(GridStudy, CentreBendingWithSlewAddsOnlyASlew) {
  auto [addSlews, addLoads] = GridStudy::refinement({0.1, 0.5}, {0.001, 0.01}, cell(0.2e-12, 1.4e-12), 0.015);
  EXPECT_EQ(addSlews, (std::set<double>{0.3}));
  EXPECT_TRUE(addLoads.empty());
}

TEST(GridStudy, EvenCentreAddsBoth) {
  auto [addSlews, addLoads] = GridStudy::refinement({0.1, 0.5}, {0.001, 0.01}, cell(1.0e-12, 1.0e-12), 0.015);
  EXPECT_EQ(addSlews, (std::set<double>{0.3}));
  EXPECT_EQ(addLoads, (std::set<double>{0.0055}));
}

TEST(GridStudy, PassingGridAddsNothing) {
  auto errors = cell(0.1e-12, 0.1e-12);
  errors.front() = offBy(0.3, 0.0055, true, true, 0.5e-12);
  auto [addSlews, addLoads] = GridStudy::refinement({0.1, 0.5}, {0.001, 0.01}, errors, 0.015);
  EXPECT_TRUE(addSlews.empty());
  EXPECT_TRUE(addLoads.empty());
}

TEST(GridStudy, LimitJustPastEachSide) {
  ubtau::charact::MidpointError error;
  error.measured = 30e-12;
  error.interpolated = 30e-12 - 0.45e-12 * (1 - 1e-6);
  EXPECT_FALSE(error.exceeds(0.015));
  error.interpolated = 30e-12 - 0.45e-12 * (1 + 1e-6);
  EXPECT_TRUE(error.exceeds(0.015));
  error.interpolated = 30e-12 + 0.45e-12 * (1 + 1e-6);
  EXPECT_TRUE(error.exceeds(0.015));
}
