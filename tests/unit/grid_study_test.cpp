#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iterator>
#include <sstream>

#include "charact/grid_study.h"
#include "spice/program.h"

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

// A constraint's bound is 5% of the measured value or 2 ps, whichever is
// larger: past each, on both sides of the value
TEST(GridStudy, FloorJustPastEachSide) {
  ubtau::charact::MidpointError error;
  error.floor = 2e-12;
  error.measured = -9e-12;  // 5% is 0.45 ps, so the floor holds
  error.interpolated = -9e-12 + 2e-12 * (1 - 1e-6);
  EXPECT_FALSE(error.exceeds(0.05));
  error.interpolated = -9e-12 + 2e-12 * (1 + 1e-6);
  EXPECT_TRUE(error.exceeds(0.05));
  error.interpolated = -9e-12 - 2e-12 * (1 + 1e-6);
  EXPECT_TRUE(error.exceeds(0.05));
  error.measured = 400e-12;  // 5% is 20 ps, past the floor
  error.interpolated = 400e-12 - 20e-12 * (1 - 1e-6);
  EXPECT_FALSE(error.exceeds(0.05));
  error.interpolated = 400e-12 + 20e-12 * (1 + 1e-6);
  EXPECT_TRUE(error.exceeds(0.05));
}

// The point cache of the study's run folder

namespace {

using ubtau::charact::PointCache;

std::string cacheFolder(const std::string& name) {
  auto folder = ::testing::TempDir() + "ubtau_point_cache_" + name;
  std::remove((folder + "/points.csv").c_str());
  ubtau::spice::makeFolders(folder);
  return folder + "/points.csv";
}

const std::vector<double> slews{0.0186, 0.0966}, loads{0.001, 0.0234};

std::string headerOf(const std::string& cell, const std::string& corner, const std::string& rules) {
  return PointCache::header(cell, corner, slews, loads, rules);
}

// A cache as a study of sg13g2_dfrbp_1 at tt leaves it, with two points
std::string writtenCache(const std::string& name) {
  auto path = cacheFolder(name);
  PointCache cache(path, headerOf("sg13g2_dfrbp_1", "tt", "decks A"));
  ubtau::charact::MeasuredPoints points;
  points[{0.0186, 0.001}]["CLK/cell_rise:Q"] = 190e-12;
  points[{0.0966, 0.001}]["CLK/cell_rise:Q"] = 195e-12;
  cache.add(points);
  return path;
}

void expectRefused(const std::string& path, const std::string& header, const std::string& expected) {
  try {
    PointCache cache(path, header);
    FAIL() << "a cache of another study was taken";
  } catch (const std::runtime_error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find(expected), std::string::npos) << message;
    // both headers are printed
    EXPECT_NE(message.find("its header:"), std::string::npos) << message;
    EXPECT_NE(message.find("this study's header:\n" + header), std::string::npos) << message;
  }
}

}  // namespace

TEST(PointCache, MatchingCacheIsReused) {
  auto path = writtenCache("match");
  PointCache cache(path, headerOf("sg13g2_dfrbp_1", "tt", "decks A"));
  EXPECT_EQ(cache.readPoints(), 2u);
  EXPECT_DOUBLE_EQ(cache.points().at({0.0966, 0.001}).at("CLK/cell_rise:Q"), 195e-12);
}

TEST(PointCache, OtherCellIsRefused) {
  expectRefused(writtenCache("cell"), headerOf("sg13g2_dfrbp_2", "tt", "decks A"), "of sg13g2_dfrbp_1 at tt");
}

TEST(PointCache, OtherCornerIsRefused) {
  expectRefused(writtenCache("corner"), headerOf("sg13g2_dfrbp_1", "ss", "decks A"), "of sg13g2_dfrbp_1 at tt");
}

TEST(PointCache, OtherDecksAreRefused) {
  auto other = headerOf("sg13g2_dfrbp_1", "tt", "decks B");
  EXPECT_NE(other, headerOf("sg13g2_dfrbp_1", "tt", "decks A"));
  expectRefused(writtenCache("decks"), other, "decks, options, windows and steps");
}

TEST(PointCache, OtherIndicesAreRefused) {
  auto path = writtenCache("indices");
  expectRefused(path, PointCache::header("sg13g2_dfrbp_1", "tt", slews, {0.001, 0.0468}, "decks A"), "index_2");
}

TEST(PointCache, CacheWithoutHeaderIsRefused) {
  auto path = cacheFolder("bare");
  std::ofstream(path) << "0.0186,0.001,CLK/cell_rise:Q,1.9e-10\n";
  expectRefused(path, headerOf("sg13g2_dfrbp_1", "tt", "decks A"), "(none)");
}

TEST(PointCache, GarbledValueIsRefused) {
  auto path = writtenCache("garbled");
  std::ofstream(path, std::ios::app) << "0.174,0.001,CLK/cell_rise:Q,1.9e-10x\n";
  EXPECT_THROW(PointCache(path, headerOf("sg13g2_dfrbp_1", "tt", "decks A")), std::runtime_error);
}

TEST(PointCache, NewCacheStartsWithItsHeader) {
  auto path = cacheFolder("new");
  auto header = headerOf("sg13g2_dfrbp_2", "ff", "decks C");
  { PointCache cache(path, header); EXPECT_EQ(cache.readPoints(), 0u); }
  std::ifstream file(path);
  std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
  EXPECT_EQ(text, header);
}

// The rules that key the cache follow the deck templates: a study on a copy
// of the project whose clock deck differs by one comment line keys another
TEST(PointCache, RulesFollowTheDecks) {
  auto root = ::testing::TempDir() + "ubtau_point_cache_root";
  ubtau::spice::makeFolders(root + "/decks");
  ubtau::spice::makeFolders(root + "/cells");
  std::string source = UBTAU_SOURCE_DIR;
  for (const auto* file : {"/decks/ff_clock_to_output.sp", "/decks/ff_async_to_output.sp", "/cells/sg13g2_dfrbp_1.lib"}) {
    std::ifstream in(source + file);
    std::ofstream(root + file) << in.rdbuf();
  }
  ubtau::charact::CharacterizeOptions options;
  options.cell = "sg13g2_dfrbp_1";
  options.corner = "tt";
  options.projectRoot = UBTAU_SOURCE_DIR;
  options.runFolder = root + "/run-a";
  std::ostringstream progress;
  std::string rulesA = ubtau::charact::Characterizer(options, progress).pointRules();
  options.projectRoot = root;
  options.runFolder = root + "/run-b";
  EXPECT_EQ(ubtau::charact::Characterizer(options, progress).pointRules(), rulesA);
  std::ofstream(root + "/decks/ff_clock_to_output.sp", std::ios::app) << "* one more line\n";
  options.runFolder = root + "/run-c";
  EXPECT_NE(ubtau::charact::Characterizer(options, progress).pointRules(), rulesA);
}

TEST(PointCache, LineCutShortIsRefused) {
  auto path = writtenCache("cut");
  std::ofstream(path, std::ios::app) << "0.174,0.001,CLK/cell_rise:Q,2.43567891";
  EXPECT_THROW(PointCache(path, headerOf("sg13g2_dfrbp_1", "tt", "decks A")), std::runtime_error);
}
