#include <cmath>
#include <cstdio>
#include <string>
#include <unistd.h>

#include <gtest/gtest.h>

#include "spice/ngspice.h"
#include "invariants/checks.h"
#include "invariants/truth_bench.h"
#include "moments/moments.h"

using namespace ubtau;

namespace {

// root - 100 ohm - a (1 fF) - 200 ohm - b (2 fF)
rctree::RcTree chain() {
  rctree::RcTree tree;
  tree.net = "hand";
  tree.name = {"drv:Q", "hand:1", "s1:D"};
  tree.parent = {-1, 0, 1};
  tree.resistance = {0, 100, 200};
  tree.capacitance = {0, 1e-15, 2e-15};
  return tree;
}

// Delays at the Elmore delay less a tenth, area at the Elmore delay, one input
invariants::TruthResult truthAt(const rctree::RcTree& tree, const std::vector<invariants::Input>& inputs) {
  auto figures = moments::figures(moments::computeMoments(tree));
  invariants::TruthResult truth;
  truth.inputs = inputs;
  for (size_t k = 0; k < inputs.size(); ++k) {
    truth.t50.emplace_back(tree.size(), NAN);
    truth.slew.emplace_back(tree.size(), NAN);
    truth.area.emplace_back(tree.size(), NAN);
    for (int i = 1; i < tree.size(); ++i) {
      truth.t50[k][i] = 0.9 * figures[i].elmore;
      truth.area[k][i] = figures[i].elmore;
    }
  }
  return truth;
}

std::vector<std::string> keys(const std::vector<invariants::Miss>& misses) {
  std::vector<std::string> result;
  for (const auto& miss : misses)
    result.push_back(miss.key());
  return result;
}

std::string temporaryFile(const std::string& text) {
  char name[] = "/tmp/ubtau-pending-XXXXXX";
  int descriptor = mkstemp(name);
  FILE* file = fdopen(descriptor, "w");
  std::fputs(text.c_str(), file);
  std::fclose(file);
  return name;
}

const std::vector<invariants::Input> one{{"step", 1e-18}};
const std::vector<invariants::Input> two{{"step", 1e-18}, {"ramp10", 10e-12}};

}  // namespace

TEST(InvariantChecks, PassInsideEveryMargin) {
  auto tree = chain();
  auto moments = moments::computeMoments(tree);
  EXPECT_TRUE(invariants::checkInvariants("hand", tree, moments, truthAt(tree, two)).empty());
}

TEST(InvariantChecks, UpperBoundJustPastTheMargin) {
  auto tree = chain();
  auto moments = moments::computeMoments(tree);
  double elmore = moments::figuresAt(moments, 2).elmore;
  auto truth = truthAt(tree, one);
  truth.t50[0][2] = elmore * 1.0049;
  EXPECT_TRUE(invariants::checkInvariants("hand", tree, moments, truth).empty());
  truth.t50[0][2] = elmore * 1.0051;
  EXPECT_EQ(keys(invariants::checkInvariants("hand", tree, moments, truth)),
            std::vector<std::string>{"misses:hand/s1:D/upper-step"});
}

TEST(InvariantChecks, LowerBoundJustPastTheMargin) {
  auto tree = chain();
  auto moments = moments::computeMoments(tree);
  auto figures = moments::figures(moments);
  ASSERT_GT(figures[2].lowerBound, 0);
  ASSERT_EQ(figures[1].lowerBound, 0);

  // the parent's gap as wide as it goes, so the path check stays quiet
  auto truth = truthAt(tree, one);
  truth.t50[0][1] = 0.001 * figures[1].elmore;
  truth.t50[0][2] = figures[2].lowerBound - 0.0049 * figures[2].elmore;
  EXPECT_TRUE(invariants::checkInvariants("hand", tree, moments, truth).empty());
  truth.t50[0][2] = figures[2].lowerBound - 0.0051 * figures[2].elmore;
  EXPECT_EQ(keys(invariants::checkInvariants("hand", tree, moments, truth)),
            std::vector<std::string>{"misses:hand/s1:D/lower-step"});
}

TEST(InvariantChecks, AreaJustPastTheMarginBothSides) {
  auto tree = chain();
  auto moments = moments::computeMoments(tree);
  double elmore = moments::figuresAt(moments, 1).elmore;
  for (double sign : {1.0, -1.0}) {
    auto truth = truthAt(tree, one);
    truth.area[0][1] = elmore * (1 + sign * 0.0049);
    EXPECT_TRUE(invariants::checkInvariants("hand", tree, moments, truth).empty());
    truth.area[0][1] = elmore * (1 + sign * 0.0051);
    EXPECT_EQ(keys(invariants::checkInvariants("hand", tree, moments, truth)),
              std::vector<std::string>{"misses:hand/hand:1/area-step"});
  }
}

// A slower input must not widen the gap; the faster one first, then swapped
TEST(InvariantChecks, GapAgainstRiseTimeInBothOrders) {
  auto tree = chain();
  auto moments = moments::computeMoments(tree);
  double elmore = moments::figuresAt(moments, 1).elmore;
  auto truth = truthAt(tree, two);
  truth.t50[0][1] = 0.80 * elmore;
  truth.t50[1][1] = 0.7951 * elmore;
  EXPECT_TRUE(invariants::checkInvariants("hand", tree, moments, truth).empty());
  truth.t50[1][1] = 0.7949 * elmore;
  EXPECT_EQ(keys(invariants::checkInvariants("hand", tree, moments, truth)),
            std::vector<std::string>{"misses:hand/hand:1/gap-rise-ramp10"});
  std::swap(truth.t50[0][1], truth.t50[1][1]);
  EXPECT_TRUE(invariants::checkInvariants("hand", tree, moments, truth).empty());
}

// The gap must not grow from a node to its child; the root has none
TEST(InvariantChecks, GapAlongThePathInBothOrders) {
  auto tree = chain();
  auto moments = moments::computeMoments(tree);
  auto figures = moments::figures(moments);
  auto truth = truthAt(tree, one);
  truth.t50[0][1] = 0.80 * figures[1].elmore;
  truth.t50[0][2] = 0.7951 * figures[2].elmore;
  EXPECT_TRUE(invariants::checkInvariants("hand", tree, moments, truth).empty());
  truth.t50[0][2] = 0.7949 * figures[2].elmore;
  EXPECT_EQ(keys(invariants::checkInvariants("hand", tree, moments, truth)),
            std::vector<std::string>{"misses:hand/s1:D/gap-path-step"});
  truth.t50[0][1] = 0.7949 * figures[1].elmore;
  truth.t50[0][2] = 0.80 * figures[2].elmore;
  EXPECT_TRUE(invariants::checkInvariants("hand", tree, moments, truth).empty());
}

// Moments that no RC tree has: negative central moments, broken additivity
TEST(InvariantChecks, NegativeAndNonAdditiveMomentsMiss) {
  auto tree = chain();
  auto moments = moments::computeMoments(tree);
  moments.m2[2] *= 0.4;
  auto found = keys(invariants::checkMoments("hand", tree, moments));
  EXPECT_NE(std::find(found.begin(), found.end(), "misses:hand/s1:D/mu2"), found.end());
  EXPECT_NE(std::find(found.begin(), found.end(), "misses:hand/s1:D/additive"), found.end());
}

TEST(InvariantChecks, RefuseATruthResultThatDoesNotFit) {
  auto tree = chain();
  auto moments = moments::computeMoments(tree);
  auto truth = truthAt(tree, two);
  truth.t50.pop_back();
  EXPECT_THROW(invariants::checkInvariants("hand", tree, moments, truth), std::invalid_argument);
  truth = truthAt(tree, one);
  truth.t50[0][1] = NAN;
  EXPECT_THROW(invariants::checkInvariants("hand", tree, moments, truth), std::invalid_argument);
  truth = truthAt(tree, one);
  truth.area[0].pop_back();
  EXPECT_THROW(invariants::checkInvariants("hand", tree, moments, truth), std::invalid_argument);
}

// The list of misses

TEST(ListedMisses, ReadsExactRows) {
  auto path = temporaryFile(
      "brief:pi   not built\n"
      "misses:chain_5_a/chain_5_a:2/gap-path-ramp10   gap 0.2 under 0.1\n");
  auto listed = invariants::listedMisses(path);
  ASSERT_EQ(listed.size(), 1u);
  EXPECT_EQ(listed.begin()->second, "gap 0.2 under 0.1");
}

TEST(ListedMisses, RefusePatternsDuplicatesBareRowsAndAMissingFile) {
  EXPECT_THROW(invariants::listedMisses(temporaryFile("misses:*   any\n")), std::runtime_error);
  EXPECT_THROW(invariants::listedMisses(temporaryFile("misses:chain_5_a/*/area-step   any\n")), std::runtime_error);
  EXPECT_THROW(invariants::listedMisses(temporaryFile("misses:a/b/area-step   x\nmisses:a/b/area-step   y\n")),
               std::runtime_error);
  EXPECT_THROW(invariants::listedMisses(temporaryFile("misses:a/b/area-step\n")), std::runtime_error);
  EXPECT_THROW(invariants::listedMisses("/tmp/nokit/pending"), std::runtime_error);
}

TEST(ListedMisses, ComparisonIsExactPerCase) {
  std::map<std::string, std::string> listed{{"misses:chain_5_a/n1/area-step", "values"},
                                            {"misses:chain_5_ab/n1/mu2", "values"}};
  invariants::Miss area{"chain_5_a", "n1", "area-step", ""};
  invariants::Miss other{"chain_5_a", "n2", "area-step", ""};

  auto all = [](const std::string&) { return true; };
  EXPECT_TRUE(invariants::compareWithList("chain_5_a", {area}, listed, all).exact());

  auto passing = invariants::compareWithList("chain_5_a", {}, listed, all);
  EXPECT_EQ(passing.passing, std::vector<std::string>{"misses:chain_5_a/n1/area-step"});
  EXPECT_TRUE(passing.unlisted.empty());

  auto unlisted = invariants::compareWithList("chain_5_a", {area, other}, listed, all);
  ASSERT_EQ(unlisted.unlisted.size(), 1u);
  EXPECT_EQ(unlisted.unlisted[0].key(), "misses:chain_5_a/n2/area-step");
}

// A row of another test's check is left to that test
TEST(ListedMisses, ComparisonKeepsToItsOwnChecks) {
  std::map<std::string, std::string> listed{{"misses:chain_5_a/n1/area-step", "values"},
                                            {"misses:chain_5_a/drv:Q/pi-moments-wire", "values"}};
  invariants::Miss area{"chain_5_a", "n1", "area-step", ""};
  invariants::Miss pi{"chain_5_a", "drv:Q", "pi-moments-wire", ""};

  EXPECT_TRUE(invariants::compareWithList("chain_5_a", {area}, listed, invariants::isInvariantCheck).exact());
  EXPECT_FALSE(invariants::compareWithList("chain_5_a", {}, listed, invariants::isInvariantCheck).exact());

  auto owner = [](const std::string& check) { return check.rfind("pi-", 0) == 0; };
  auto passing = invariants::compareWithList("chain_5_a", {}, listed, owner);
  EXPECT_EQ(passing.passing, std::vector<std::string>{"misses:chain_5_a/drv:Q/pi-moments-wire"});
  EXPECT_TRUE(invariants::compareWithList("chain_5_a", {pi}, listed, owner).exact());
}

TEST(ListedMisses, KeysSplitIntoCaseNodeAndCheck) {
  auto miss = invariants::missFromKey("misses:chain_5_a/drv:Q/pi-moments-wire");
  EXPECT_EQ(miss.caseName, "chain_5_a");
  EXPECT_EQ(miss.node, "drv:Q");
  EXPECT_EQ(miss.check, "pi-moments-wire");
  EXPECT_EQ(invariants::missFromKey("misses:a/top/u1:A/area-step").node, "top/u1:A");
  for (const char* garbled : {"misses:a/area-step", "brief:a/b/c", "misses:/b/c", "misses:a/b/", "misses:a//c"})
    EXPECT_THROW(invariants::missFromKey(garbled), std::invalid_argument) << garbled;
}

TEST(ListedMisses, InvariantChecksAreKnownByName) {
  for (const char* check : {"mu2", "mu3", "additive", "lower-step", "upper-ramp10", "area-ramp1000", "gap-rise-ramp50",
                            "gap-path-ramp200"})
    EXPECT_TRUE(invariants::isInvariantCheck(check)) << check;
  for (const char* check : {"pi-moments-wire", "opensta-reduction-rise", "mu", "additive-step", ""})
    EXPECT_FALSE(invariants::isInvariantCheck(check)) << check;
}

// The truth bench fails rather than returning nothing

TEST(TruthBenchFailures, MissingProgram) {
  invariants::BenchOptions options;
  options.program = "nokit-ngspice";
  auto deck = temporaryFile(".subckt hand drv_Q s1_D\nr1 drv_Q hand_1 100\nr2 hand_1 s1_D 200\n"
                            "c1 hand_1 0 1f\nc2 s1_D 0 2f\n.ends hand\n");
  invariants::TruthBench bench("/tmp/ubtau-truth-missing-program", options);
  EXPECT_THROW(bench.run(chain(), deck, one), spice::SimulationError);
}

TEST(TruthBenchFailures, MissingDeck) {
  invariants::TruthBench bench("/tmp/ubtau-truth-missing-deck");
  EXPECT_THROW(bench.run(chain(), "/tmp/nokit/hand.sp", one), spice::SimulationError);
}

TEST(TruthBenchFailures, NodeMissingFromTheDeck) {
  auto deck = temporaryFile(".subckt hand drv_Q s1_D\nr1 drv_Q s1_D 300\nc2 s1_D 0 3f\n.ends hand\n");
  invariants::TruthBench bench("/tmp/ubtau-truth-missing-node");
  EXPECT_THROW(bench.run(chain(), deck, one), spice::SimulationError);
}

// One run against the hand chain: the area equals T_D and the delay lies
// inside the bounds, with numbers computed here
TEST(TruthBench, HandChainAgainstNgspice) {
  auto deck = temporaryFile(".subckt hand drv_Q s1_D\nr1 drv_Q hand_1 100\nr2 hand_1 s1_D 200\n"
                            "c1 hand_1 0 1f\nc2 s1_D 0 2f\n.ends hand\n");
  invariants::TruthBench bench("/tmp/ubtau-truth-hand");
  auto truth = bench.run(chain(), deck, one);
  // T_D at s1:D = 100 (1 + 2) fF ohm + 200 * 2 fF ohm = 0.7 ps
  EXPECT_NEAR(truth.area[0][2], 0.7e-12, 0.005 * 0.7e-12);
  EXPECT_LT(truth.t50[0][2], 0.7e-12);
  EXPECT_GT(truth.t50[0][2], 0.7e-12 * std::log(2.0) * 0.9);
}
