#include <cmath>
#include <map>
#include <regex>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cases/cases.h"
#include "invariants/checks.h"
#include "invariants/truth_bench.h"
#include "moments/moments.h"
#include "spef/spef_reader.h"

using namespace ubtau;

namespace {

const std::string root = UBTAU_SOURCE_DIR;
const std::string runRoot = UBTAU_BINARY_DIR "/truth";

std::vector<std::string> caseNames() {
  std::vector<std::string> names;
  for (const auto& row : cases::readManifest(root + "/tests/cases/manifest.csv"))
    names.push_back(row.name);
  return names;
}

// The SPEF of a development or an unseen case, or "" for no case of that name
std::string caseSpef(const std::string& name) {
  for (const char* folder : {"/tests/cases/", "/tests/cases/unseen/"})
    for (const auto& row : cases::readManifest(root + folder + "manifest.csv"))
      if (row.name == name)
        return root + folder + row.spef;
  return "";
}

}  // namespace

// Every node of every case, for the step and the four ramps
class Invariants : public testing::TestWithParam<std::string> {};

TEST_P(Invariants, HoldOnEveryNodeOrAreListed) {
  const std::string& name = GetParam();
  auto tree = spef::readNet(root + "/tests/cases/" + name + ".spef");
  auto moments = moments::computeMoments(tree);
  invariants::TruthBench bench(runRoot + "/" + name);
  auto truth = bench.run(tree, root + "/tests/cases/" + name + ".sp", invariants::standardInputs());

  auto misses = invariants::checkInvariants(name, tree, moments, truth);
  auto comparison = invariants::compareWithList(name, misses, invariants::listedMisses(root + "/signoff/pending"),
                                                 invariants::isInvariantCheck);
  EXPECT_TRUE(comparison.exact()) << comparison.describe();
}

INSTANTIATE_TEST_SUITE_P(Cases, Invariants, testing::ValuesIn(caseNames()),
                         [](const testing::TestParamInfo<std::string>& info) { return info.param; });

// Every listed row names a case, a node of it and a check that exists
TEST(ListedMisses, NameCasesNodesAndChecks) {
  auto listed = invariants::listedMisses(root + "/signoff/pending");
  std::vector<std::string> checks{"mu2", "mu3", "additive"};
  for (const auto& input : invariants::standardInputs())
    for (const char* kind : {"lower-", "upper-", "area-", "gap-rise-", "gap-path-"})
      checks.push_back(kind + input.name);

  for (const auto& [key, reason] : listed) {
    auto [caseName, node, check, values] = invariants::missFromKey(key);
    if (check.rfind("pi-", 0) == 0 || check.rfind("opensta-", 0) == 0 || check.rfind("stage-", 0) == 0)
      continue;  // the pi, OpenSTA and stage replay tests name their own rows
    // the effective-capacitance bench runs the unseen cases too
    auto spef = caseSpef(caseName);
    ASSERT_FALSE(spef.empty()) << key << ": no such case";
    bool unseen = spef.find("/unseen/") != std::string::npos;
    ASSERT_TRUE(!unseen || check.rfind("ceff-", 0) == 0) << key << ": an unseen case in a check of its own";
    auto tree = spef::readNet(spef);

    // scripts/ceff-report keeps its own rows exact; here they must name a figure, corner, cell and
    // arc, and a playback row the driving instance's output of that arc
    static const std::regex ceffCheck(
        "ceff-((stage|thevenin)-(delay|slew)|playback)-(tt|ss|ff)-(sg13g2_dfrbp_[12])-(CLK|RESET_B)-(Q|Q_N)-"
        "(rise|fall)");
    std::smatch parts;
    if (check.rfind("ceff-", 0) == 0)
      ASSERT_TRUE(std::regex_match(check, parts, ceffCheck)) << key << ": no such check";
    else
      EXPECT_NE(std::find(checks.begin(), checks.end(), check), checks.end()) << key << ": no such check";
    if (check.rfind("ceff-playback-", 0) == 0) {
      std::string instance = tree.name[0].substr(0, tree.name[0].find(':'));
      EXPECT_EQ(node, instance + ":" + parts[7].str()) << key << ": not the arc's output of the driver";
    } else {
      EXPECT_GT(tree.find(node), 0) << key << ": no such node below the driver";
    }
  }
}

// The reference is tight enough: a run with ten times smaller steps and
// tighter tolerances moves no delay or area by a fifth of the margin
TEST(TruthBench, TighterRunAgrees) {
  invariants::BenchOptions tight;
  tight.options = "reltol=1e-8 abstol=1e-17 vntol=1e-11 chgtol=1e-24";
  tight.stepFraction /= 10;
  tight.rampFraction /= 10;
  tight.stepCeiling /= 10;
  for (const std::string& name : std::vector<std::string>{"chain_200_a", "star_5_a"}) {
    auto tree = spef::readNet(root + "/tests/cases/" + name + ".spef");
    auto figures = moments::figures(moments::computeMoments(tree));
    std::string deck = root + "/tests/cases/" + name + ".sp";
    auto normal = invariants::TruthBench(runRoot + "/normal-" + name).run(tree, deck, invariants::standardInputs());
    auto tighter = invariants::TruthBench(runRoot + "/tight-" + name, tight).run(tree, deck, invariants::standardInputs());

    double worst = 0;
    for (size_t k = 0; k < normal.inputs.size(); ++k)
      for (int i = 1; i < tree.size(); ++i) {
        worst = std::max(worst, std::fabs(normal.t50[k][i] - tighter.t50[k][i]) / figures[i].elmore);
        worst = std::max(worst, std::fabs(normal.area[k][i] - tighter.area[k][i]) / figures[i].elmore);
      }
    EXPECT_LT(worst, invariants::Margins{}.simulation / 5) << name;
    std::printf("%s: largest change against the tighter run %.3g of T_D\n", name.c_str(), worst);
  }
}
