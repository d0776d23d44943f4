#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cases/cases.h"
#include "invariants/checks.h"
#include "moments/moments.h"
#include "pi/load_pins.h"
#include "pi/pi_model.h"
#include "sample_trees.h"
#include "spef/spef_reader.h"

using namespace ubtau;
using pi::AdmittanceMoments;
using pi::PiModel;
using samples::addNode;
using samples::closeTo;
using samples::rootOnly;

namespace {

const std::string root = UBTAU_SOURCE_DIR;
const std::string libertyPath = root + "/lib/tt/sg13g2_dfrbp_1.lib";
constexpr double kHand = 1e-12;
constexpr double kMoments = 1e-9;

AdmittanceMoments treeMoments(const rctree::RcTree& tree) {
  auto moments = moments::computeMoments(tree);
  return {moments.y1, moments.y2, moments.y3};
}

std::vector<std::string> caseNames() {
  std::vector<std::string> names;
  for (const auto& row : cases::readManifest(root + "/tests/cases/manifest.csv"))
    names.push_back(row.name);
  return names;
}

bool isPiCheck(const std::string& check) { return check == "pi-moments-wire" || check == "pi-moments-pins"; }

std::string describe(const AdmittanceMoments& tree, const AdmittanceMoments& model) {
  char text[256];
  std::snprintf(text, sizeof text, "tree y1..y3 %.9e %.9e %.9e, pi %.9e %.9e %.9e", tree.y1, tree.y2, tree.y3,
                model.y1, model.y2, model.y3);
  return text;
}

void expectRefused(const AdmittanceMoments& moments, const std::string& fragment) {
  try {
    pi::synthesize(moments, "net_refused");
    FAIL() << "accepted " << fragment;
  } catch (const pi::ImpossibleMoments& error) {
    EXPECT_EQ(error.net(), "net_refused");
    EXPECT_NE(std::string(error.what()).find("net_refused"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
  }
}

}  // namespace

// Hand checks

TEST(PiModel, OneResistorIsItsOwnPi) {
  const double near = 3e-15, resistance = 250, far = 7e-15;
  auto tree = rootOnly(near);
  addNode(tree, 0, resistance, far);

  auto model = pi::synthesize(treeMoments(tree), "one_resistor");
  EXPECT_TRUE(closeTo(model.near, near, kHand)) << model.near;
  EXPECT_TRUE(closeTo(model.resistance, resistance, kHand)) << model.resistance;
  EXPECT_TRUE(closeTo(model.far, far, kHand)) << model.far;
  EXPECT_FALSE(model.lumped());
}

// Nothing at the driver: near comes out as zero less rounding, and stays zero
TEST(PiModel, NothingAtTheDriverGivesNoNearCapacitor) {
  for (double resistance : {100.0, 7.1, 0.3})
    for (double far : {1e-15, 3e-15, 2.72044e-15}) {
      auto tree = rootOnly();
      addNode(tree, 0, resistance, far);
      auto model = pi::synthesize(treeMoments(tree), "no_near");
      EXPECT_GE(model.near, 0.0) << resistance << " ohm, " << far << " F";
      EXPECT_LE(model.near, 1e-12 * far) << resistance << " ohm, " << far << " F";
      EXPECT_TRUE(closeTo(model.far, far, kHand)) << model.far;
      EXPECT_TRUE(closeTo(model.resistance, resistance, kHand)) << model.resistance;
    }
}

// 1 fF at the driver, 10 ohm to 2 fF, 20 ohm to 3 fF:
//   m1 = -10 (5 fF) = -5e-14 s and -5e-14 - 20 (3 fF) = -1.1e-13 s
//   y2 = 2f (-5e-14) + 3f (-1.1e-13) = -4.3e-28
//   m2 = 10 (4.3e-28) = 4.3e-27 and 4.3e-27 + 20 (3f) (1.1e-13) = 1.09e-26
//   y3 = 2f (4.3e-27) + 3f (1.09e-26) = 4.13e-41
TEST(PiModel, TwoSegmentChainWorkedOut) {
  auto tree = rootOnly(1e-15);
  int middle = addNode(tree, 0, 10, 2e-15);
  addNode(tree, middle, 20, 3e-15);

  auto moments = treeMoments(tree);
  EXPECT_TRUE(closeTo(moments.y1, 6e-15, kHand));
  EXPECT_TRUE(closeTo(moments.y2, -4.3e-28, kHand)) << moments.y2;
  EXPECT_TRUE(closeTo(moments.y3, 4.13e-41, kHand)) << moments.y3;

  const double far = 4.3e-28 * 4.3e-28 / 4.13e-41;
  const double resistance = 4.13e-41 * 4.13e-41 / (4.3e-28 * 4.3e-28 * 4.3e-28);
  auto model = pi::synthesize(moments, "two_segments");
  EXPECT_TRUE(closeTo(model.far, far, kHand)) << model.far;
  EXPECT_TRUE(closeTo(model.resistance, resistance, kHand)) << model.resistance;
  EXPECT_TRUE(closeTo(model.near, 6e-15 - far, kHand)) << model.near;
  EXPECT_NEAR(model.resistance, 21.4533, 1e-4);
}

TEST(PiModel, ClosedFormMomentsOfAPi) {
  PiModel model{2e-15, 40, 5e-15};
  auto moments = pi::admittanceMoments(model);
  EXPECT_TRUE(closeTo(moments.y1, 7e-15, kHand));
  EXPECT_TRUE(closeTo(moments.y2, -40 * 25e-30, kHand));
  EXPECT_TRUE(closeTo(moments.y3, 1600 * 125e-45, kHand));

  auto again = pi::synthesize(moments, "round_trip");
  EXPECT_TRUE(closeTo(again.near, model.near, kHand));
  EXPECT_TRUE(closeTo(again.resistance, model.resistance, kHand));
  EXPECT_TRUE(closeTo(again.far, model.far, kHand));
}

// Either side of the one-capacitor rule

TEST(PiModel, NoResistanceIsOneCapacitor) {
  auto model = pi::synthesize(treeMoments(rootOnly(4e-15)), "lumped");
  EXPECT_TRUE(model.lumped());
  EXPECT_EQ(model.near, 4e-15);
  EXPECT_EQ(model.resistance, 0.0);
  EXPECT_EQ(model.far, 0.0);
}

TEST(PiModel, OneOhmOneFemtofaradKeepsItsPi) {
  auto tree = rootOnly();
  addNode(tree, 0, 1, 1e-15);
  auto moments = treeMoments(tree);
  auto model = pi::synthesize(moments, "tiny");
  EXPECT_FALSE(model.lumped());
  for (double value : {model.near, model.resistance, model.far})
    EXPECT_TRUE(std::isfinite(value));
  EXPECT_TRUE(closeTo(model.resistance, 1, kHand)) << model.resistance;
  EXPECT_TRUE(closeTo(model.far, 1e-15, kHand)) << model.far;
  EXPECT_LE(pi::relativeDifference(pi::admittanceMoments(model), moments), kMoments);
}

// Moments that no RC tree has

TEST(PiModel, RefusesImpossibleSigns) {
  expectRefused({0, -1e-28, 1e-41}, "y1 <= 0");
  expectRefused({-1e-15, -1e-28, 1e-41}, "y1 <= 0");
  expectRefused({1e-15, 1e-28, 1e-41}, "y2 > 0");
  expectRefused({1e-15, -1e-28, -1e-41}, "y3 < 0");
  expectRefused({1e-15, 0, 1e-41}, "only one of y2 and y3");
  expectRefused({1e-15, -1e-28, 0}, "only one of y2 and y3");
  expectRefused({1e-15, -1e-28, 1e-42}, "exceeds y1");
  expectRefused({1e-15, -1e-30, 1e-45 * (1 - 2e-12)}, "exceeds y1");
  EXPECT_EQ(pi::synthesize({1e-15, -1e-30, 1e-45 * (1 - 0.5e-12)}, "within_rounding").near, 0.0);
  expectRefused({NAN, -1e-28, 1e-41}, "not finite");
}

TEST(PiModel, RelativeDifferenceTakesTheWorstOfThree) {
  AdmittanceMoments base{1, -1, 1};
  EXPECT_NEAR(pi::relativeDifference({1.1, -1, 1}, base), 0.1, 1e-12);
  EXPECT_NEAR(pi::relativeDifference({1, -1.2, 1.1}, base), 0.2, 1e-12);
  EXPECT_NEAR(pi::relativeDifference({1, -1.1, 1.2}, base), 0.2, 1e-12);
  EXPECT_EQ(pi::relativeDifference({0, 0, 0}, {0, 0, 0}), 0.0);
  EXPECT_EQ(pi::relativeDifference({1, 0, 0}, {1, 0, 1e-40}), 1.0);
  EXPECT_TRUE(std::isinf(pi::relativeDifference({1, 0, 1e-40}, {1, 0, 0})));
  EXPECT_TRUE(std::isinf(pi::relativeDifference({1, NAN, 1}, base)));
}

// Load pins from Liberty

TEST(LoadPins, PicksTheNamedAttribute) {
  rctree::Pin reset{"s1:RESET_B", "sg13g2_dfrbp_1", false, false, 1};
  auto value = [&](pi::PinCapacitance which) { return pi::LoadPins({libertyPath}, which).capacitance("n", reset); };
  EXPECT_TRUE(closeTo(value(pi::PinCapacitance::capacitance), 3.81044e-15, kHand));
  EXPECT_TRUE(closeTo(value(pi::PinCapacitance::rise), 3.80784e-15, kHand));
  EXPECT_TRUE(closeTo(value(pi::PinCapacitance::fall), 3.81303e-15, kHand));
  EXPECT_EQ(pi::pinCapacitanceFromName("rise_capacitance"), pi::PinCapacitance::rise);
  EXPECT_THROW(pi::pinCapacitanceFromName("rise"), std::invalid_argument);
}

TEST(LoadPins, AddsToLoadsOnly) {
  auto tree = rootOnly(1e-15);
  addNode(tree, 0, 10, 2e-15);
  tree.pins = {{"drv:Q", "sg13g2_dfrbp_1", true, false, 0}, {"s1:D", "sg13g2_dfrbp_1", false, false, 1}};
  pi::LoadPins pins({libertyPath}, pi::PinCapacitance::capacitance);
  auto loaded = pins.withLoads(tree);
  EXPECT_EQ(loaded.capacitance[0], 1e-15);
  EXPECT_TRUE(closeTo(loaded.capacitance[1], 2e-15 + 1.72044e-15, kHand));
}

TEST(LoadPins, RefusesUnknownCellsPinsAndFiles) {
  pi::LoadPins pins({libertyPath}, pi::PinCapacitance::capacitance);
  try {
    pins.capacitance("net_a", {"s1:D", "nokit_dff", false, false, 1});
    FAIL() << "unknown cell accepted";
  } catch (const std::invalid_argument& error) {
    EXPECT_NE(std::string(error.what()).find("net_a"), std::string::npos);
    EXPECT_NE(std::string(error.what()).find("s1:D"), std::string::npos);
  }
  EXPECT_THROW(pins.capacitance("net_a", {"s1:NOPIN", "sg13g2_dfrbp_1", false, false, 1}), std::invalid_argument);
  EXPECT_ANY_THROW(pi::LoadPins({"/tmp/nokit/missing.lib"}, pi::PinCapacitance::capacitance));
  EXPECT_THROW(pi::LoadPins({libertyPath, libertyPath}, pi::PinCapacitance::capacitance), rctree::InputError);
}

// Every case, on the wire alone and with the load pins
class PiMoments : public testing::TestWithParam<std::string> {};

TEST_P(PiMoments, MatchTheTreeOrAreListed) {
  const std::string& name = GetParam();
  auto tree = spef::readNet(root + "/tests/cases/" + name + ".spef");
  pi::LoadPins pins({libertyPath}, pi::PinCapacitance::capacitance);

  std::vector<invariants::Miss> misses;
  std::vector<std::pair<std::string, rctree::RcTree>> variants{{"pi-moments-wire", tree},
                                                               {"pi-moments-pins", pins.withLoads(tree)}};
  for (const auto& [check, net] : variants) {
    auto moments = treeMoments(net);
    auto model = pi::synthesize(moments, name);
    auto own = pi::admittanceMoments(model);
    EXPECT_FALSE(model.lumped()) << name;
    if (pi::relativeDifference(own, moments) > kMoments)
      misses.push_back({name, tree.name[0], check, describe(moments, own)});
  }

  auto comparison = invariants::compareWithList(name, misses, invariants::listedMisses(root + "/signoff/pending"), isPiCheck);
  EXPECT_TRUE(comparison.exact()) << comparison.describe();
}

INSTANTIATE_TEST_SUITE_P(Cases, PiMoments, testing::ValuesIn(caseNames()),
                         [](const testing::TestParamInfo<std::string>& info) { return info.param; });

TEST(ListedPiMisses, NameCasesAndDrivers) {
  auto names = caseNames();
  for (const auto& [key, reason] : invariants::listedMisses(root + "/signoff/pending")) {
    auto [caseName, node, check, values] = invariants::missFromKey(key);
    if (check.rfind("pi-", 0) != 0)
      continue;
    EXPECT_TRUE(isPiCheck(check)) << key << ": no such check";
    ASSERT_NE(std::find(names.begin(), names.end(), caseName), names.end()) << key << ": no such case";
    auto tree = spef::readNet(root + "/tests/cases/" + caseName + ".spef");
    EXPECT_EQ(node, tree.name[0]) << key;
  }
}
