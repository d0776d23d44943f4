#include <algorithm>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "spice/ngspice.h"
#include "solver/bench_deck.h"
#include "solver/comparison.h"

using namespace ubtau;
using spice::SimulationError;

namespace {

const std::string root = UBTAU_SOURCE_DIR;
const std::string casesFolder = root + "/tests/cases";

bench::BenchCase benchCase(const std::string& name) {
  for (const auto& row : cases::readManifest(casesFolder + "/manifest.csv"))
    if (row.name == name)
      return bench::loadCase(casesFolder, row);
  throw std::runtime_error("no case " + name + " in the manifest");
}

invariants::Input input(const std::string& name) {
  for (const auto& input : invariants::standardInputs())
    if (input.name == name)
      return input;
  throw std::runtime_error("no input " + name);
}

bench::PointResult point(const std::string& node, double delayRatio, double slew2080Ratio, double slew1090Ratio) {
  bench::PointResult result;
  result.node = node;
  result.delayRatio = delayRatio;
  result.slew2080Ratio = slew2080Ratio;
  result.slew1090Ratio = slew1090Ratio;
  return result;
}

const std::vector<std::string> threeNodes{"t_s1_d", "xnet.net_1", "xnet.net_2"};

std::vector<bench::NodeTiming> parse(const std::string& text) {
  std::istringstream in(text);
  return bench::parseSolverResults(in, threeNodes, "test text");
}

}  // namespace

// error ratio
TEST(SolverComparison, RelativeLimitIsHalfAPercent) {
  EXPECT_GT(bench::errorRatio(201.01e-12, 200e-12), 1.0);
  EXPECT_GT(bench::errorRatio(198.99e-12, 200e-12), 1.0);
  EXPECT_LT(bench::errorRatio(200.99e-12, 200e-12), 1.0);
  EXPECT_NEAR(bench::errorRatio(201e-12, 200e-12), 1.0, 1e-9);
}

TEST(SolverComparison, FloorIsATenthOfAPicosecond) {
  EXPECT_GT(bench::errorRatio(5.101e-12, 5e-12), 1.0);
  EXPECT_LT(bench::errorRatio(5.099e-12, 5e-12), 1.0);

  // at 10 ps the half percent would be 0.05 ps, so the floor rules
  EXPECT_NEAR(bench::errorRatio(10.08e-12, 10e-12), 0.8, 1e-9);
  EXPECT_NEAR(bench::errorRatio(0.05e-12, 0.0), 0.5, 1e-9);
}

TEST(SolverComparison, FigureJustPastTheLimitIsNotRoundedToIt) {
  EXPECT_EQ(bench::figureLine("delay_error_ratio", 1.00004), "delay_error_ratio = 1.00004");
  EXPECT_EQ(bench::figureLine("slew_error_ratio", 1 + 1e-8), "slew_error_ratio = 1.00000001");
  EXPECT_EQ(bench::figureLine("points_compared", 19045), "points_compared = 19045");
}

TEST(SolverComparison, WorstPickInBothOrders) {
  auto small = point("small", 0.2, 0.1, 0.1);
  auto large = point("large", 0.7, 0.1, 0.1);
  bench::WorstPick forward, backward;
  forward.add(small);
  forward.add(large);
  backward.add(large);
  backward.add(small);
  EXPECT_EQ(forward.delay()->node, "large");
  EXPECT_EQ(backward.delay()->node, "large");
}

TEST(SolverComparison, DelayAndSlewPickedSeparately) {
  auto delayWorst = point("delay", 0.9, 0.1, 0.2);
  auto narrowWorst = point("narrow", 0.1, 0.8, 0.3);
  auto wideWorst = point("wide", 0.1, 0.2, 0.6);

  for (bool reversed : {false, true}) {
    std::vector<bench::PointResult> order{delayWorst, narrowWorst, wideWorst};
    if (reversed)
      std::reverse(order.begin(), order.end());
    bench::WorstPick worst;
    for (const auto& each : order)
      worst.add(each);
    EXPECT_EQ(worst.delay()->node, "delay");
    EXPECT_EQ(worst.slew()->node, "narrow");
    EXPECT_FALSE(worst.slew()->wideSlewWorse());
  }

  bench::WorstPick wide;
  wide.add(delayWorst);
  wide.add(wideWorst);
  EXPECT_EQ(wide.slew()->node, "wide");
  EXPECT_TRUE(wide.slew()->wideSlewWorse());
  EXPECT_DOUBLE_EQ(wide.slew()->slewRatio(), 0.6);
}

TEST(SolverComparison, ComparePointTakesEveryFigure) {
  auto result = bench::comparePoint("case", "step", "t_s1_d", {201.01e-12, 50e-12, 80e-12}, {200e-12, 50e-12, 81e-12});
  EXPECT_GT(result.delayRatio, 1.0);
  EXPECT_DOUBLE_EQ(result.slew2080Ratio, 0.0);
  EXPECT_GT(result.slew1090Ratio, 1.0);
  EXPECT_DOUBLE_EQ(result.slewRatio(), result.slew1090Ratio);
}

// ubtau's CSV
const std::string goodText =
    "node,delay_ps,slew_20_80_ps,slew_10_90_ps\n"
    "xnet.net_2,3.5,4.25,6.5\n"
    "t_s1_d,12.3456789,20.1234567,30.9876543\n"
    "xnet.net_1,1e-1,2,3\n";

TEST(SolverResults, GoodTextParsesInNodeOrder) {
  auto timings = parse(goodText);
  ASSERT_EQ(timings.size(), 3u);
  EXPECT_DOUBLE_EQ(timings[0].delay, 12.3456789e-12);
  EXPECT_DOUBLE_EQ(timings[0].slew2080, 20.1234567e-12);
  EXPECT_DOUBLE_EQ(timings[0].slew1090, 30.9876543e-12);
  EXPECT_DOUBLE_EQ(timings[1].delay, 0.1e-12);
  EXPECT_DOUBLE_EQ(timings[2].slew1090, 6.5e-12);
}

TEST(SolverResults, BadTextFails) {
  std::string rows = goodText.substr(goodText.find('\n') + 1);
  EXPECT_THROW(parse(rows), SimulationError) << "missing header";
  EXPECT_THROW(parse(""), SimulationError) << "empty";
  EXPECT_THROW(parse("node,delay_ps,slew_20_80_ps,slew_10_90_ps\n"
                     "xnet.net_2,3.5,4.25,6.5\n"
                     "t_s1_d,12.34x,20.1,30.9\n"
                     "xnet.net_1,1,2,3\n"),
               SimulationError)
      << "garbled number";
  EXPECT_THROW(parse("node,delay_ps,slew_20_80_ps,slew_10_90_ps\n"
                     "xnet.net_2,3.5,4.25,6.5\n"
                     "t_s1_d,12.3,20.1\n"
                     "xnet.net_1,1,2,3\n"),
               SimulationError)
      << "short row";
  EXPECT_THROW(parse(goodText + "t_s1_d,12.3,20.1,30.9\n"), SimulationError) << "duplicate node";
  EXPECT_THROW(parse(goodText + "xnet.net_9,12.3,20.1,30.9\n"), SimulationError) << "unknown node";
  EXPECT_THROW(parse("node,delay_ps,slew_20_80_ps,slew_10_90_ps\n"
                     "xnet.net_2,3.5,4.25,6.5\n"
                     "t_s1_d,12.3,20.1,30.9\n"),
               SimulationError)
      << "missing node";
  EXPECT_THROW(parse("node,delay_ps,slew_20_80_ps,slew_10_90_ps\n"
                     "xnet.net_2,3.5,4.25,nan\n"
                     "t_s1_d,12.3,20.1,30.9\n"
                     "xnet.net_1,1,2,3\n"),
               SimulationError)
      << "not finite";
}

TEST(SolverResults, MissingFileFails) {
  EXPECT_THROW(bench::readSolverResults(UBTAU_BINARY_DIR "/solver-results/no-such.csv", threeNodes, "test"),
               SimulationError);
}

// ngspice's measures
TEST(SolverResults, FailedMeasureFails) {
  std::string folder = UBTAU_BINARY_DIR "/solver-results";
  spice::makeFolders(folder);
  std::string good =
      "No. of Data Rows : 3011\n"
      "delay_1             =  1.200000e-11 targ=  1.700000e-11 trig=  5.000000e-12\n"
      "slew2080_1          =  2.000000e-11 targ=  3.000000e-11 trig=  1.000000e-11\n"
      "slew1090_1          =  3.000000e-11 targ=  3.500000e-11 trig=  5.000000e-12\n";
  bench::writeFile(folder + "/good.log", good);
  auto timings = bench::readReference(folder + "/good.log", {"t_s1_d"}, "good log");
  ASSERT_EQ(timings.size(), 1u);
  EXPECT_DOUBLE_EQ(timings[0].delay, 1.2e-11);
  EXPECT_DOUBLE_EQ(timings[0].slew1090, 3e-11);

  std::string failed =
      "No. of Data Rows : 3011\n"
      "delay_1             =  1.200000e-11 targ=  1.700000e-11 trig=  5.000000e-12\n"
      "slew2080_1          =  2.000000e-11 targ=  3.000000e-11 trig=  1.000000e-11\n"
      " meas tran slew1090_1 trig v(t_s1_d) val=0.1 rise=1 targ v(t_s1_d) val=0.9 rise=1 failed!\n"
      "Error: measure  slew1090_1  trig(TARG) : out of interval\n";
  bench::writeFile(folder + "/failed.log", failed);
  EXPECT_THROW(bench::readReference(folder + "/failed.log", {"t_s1_d"}, "failed log"), SimulationError);
  EXPECT_THROW(bench::readReference(folder + "/good.log", {"t_s1_d", "xnet.net_1"}, "short log"), SimulationError);
}

// deck writer
TEST(SolverDeck, StarFiveUnderRampTen) {
  auto star = benchCase("star_5_c");
  auto ramp = input("ramp10");
  std::string deck = bench::solverDeck(star, ramp);

  EXPECT_EQ(deck.rfind("* solver deck of star_5_c under ramp10\n", 0), 0u);
  EXPECT_NE(deck.find(star.subcircuit), std::string::npos);
  EXPECT_NE(deck.find(".subckt star_5_c\n+ drv_Q\n+ s1_D\n+ s2_CLK\n+ s3_CLK\n"), std::string::npos);
  EXPECT_NE(deck.find("r1 drv_Q star_5_c_1 16.6065281822\n"), std::string::npos);
  EXPECT_NE(deck.find(".ends star_5_c\n"), std::string::npos);
  EXPECT_NE(deck.find("\nvin in 0 pwl(0 0 1e-11 1)\n"), std::string::npos);
  EXPECT_NE(deck.find("\nxnet in t_s1_d t_s2_clk t_s3_clk star_5_c\n"), std::string::npos);

  char tran[64];
  std::snprintf(tran, sizeof tran, "\n.tran 0.1p %.9g\n.end\n", 10e-12 + 15 * star.pathTimeConstantSum);
  EXPECT_EQ(deck.substr(deck.size() - std::string(tran).size()), tran);
  EXPECT_GT(star.pathTimeConstantSum, 0.0);

  std::vector<std::string> nodes{"xnet.star_5_c_1", "t_s1_d", "t_s2_clk", "t_s3_clk"};
  EXPECT_EQ(star.nodes, nodes);
}

TEST(SolverDeck, ReferenceMeasuresEveryNode) {
  auto star = benchCase("star_5_c");
  std::string deck = bench::referenceDeck(star, "tight reference of star_5_c under ramp10", bench::referenceOptions, "run");
  EXPECT_EQ(deck.rfind("* tight reference of star_5_c under ramp10\n.include deck.sp\n"
                       ".options reltol=1e-6 abstol=1e-15 vntol=1e-9\n.control\nrun\n",
                       0),
            0u);
  EXPECT_NE(deck.find("meas tran delay_2 trig v(in) val=0.5 rise=1 targ v(t_s1_d) val=0.5 rise=1\n"),
            std::string::npos);
  EXPECT_NE(deck.find("meas tran slew2080_4 trig v(t_s3_clk) val=0.2 rise=1 targ v(t_s3_clk) val=0.8 rise=1\n"),
            std::string::npos);
  EXPECT_NE(deck.find("meas tran slew1090_1 trig v(xnet.star_5_c_1) val=0.1 rise=1 targ v(xnet.star_5_c_1) "
                      "val=0.9 rise=1\n"),
            std::string::npos);
  EXPECT_EQ(deck.find("delay_5"), std::string::npos);
  EXPECT_EQ(deck.substr(deck.size() - 16), "quit\n.endc\n.end\n");
}

// ngspice reference
namespace {

struct Worst {
  double ratio = 0;
  std::string where;
};

Worst worstAgainst(const std::vector<bench::NodeTiming>& run, const std::vector<bench::NodeTiming>& reference,
                   const std::vector<std::string>& nodes) {
  Worst worst;
  for (size_t k = 0; k < nodes.size(); ++k) {
    auto result = bench::comparePoint("", "", nodes[k], run[k], reference[k]);
    if (result.delayRatio > worst.ratio)
      worst = {result.delayRatio, nodes[k] + " delay"};
    if (result.slewRatio() > worst.ratio)
      worst = {result.slewRatio(), nodes[k] + (result.wideSlewWorse() ? " slew 10-90" : " slew 20-80")};
  }
  return worst;
}

std::string tran(const std::string& step, double stop) {
  char text[64];
  std::snprintf(text, sizeof text, "tran %s %.9g", step.c_str(), stop);
  return text;
}

}  // namespace

TEST(NgspiceReference, IsTight) {
  auto chain = benchCase("chain_200_a");
  auto step = input("step");
  double stop = bench::stopTime(chain, step);
  std::string folder = UBTAU_BINARY_DIR "/solver-tight/chain_200_a/step";
  spice::makeFolders(folder);

  // With the deck's 0.1 ps step the default tolerances stay well inside the
  // limit (a worst ratio of 0.06 in our runs of the 200-node chains and
  // unbalanced trees), because the step cap and not the tolerances sets the
  // error. We run the defaults at a customary print step of STOP/100 instead,
  // to show what the tight reference guards against.
  char coarseStep[32];
  std::snprintf(coarseStep, sizeof coarseStep, "%.9g", stop / 100);
  bench::writeFile(folder + "/deck.sp", bench::solverDeck(chain, step));
  bench::writeFile(folder + "/reference.sp",
            bench::referenceDeck(chain, "tight reference of chain_200_a under step", bench::referenceOptions, "run"));
  bench::writeFile(folder + "/default.sp",
            bench::referenceDeck(chain, "default tolerances of chain_200_a under step", "", tran(coarseStep, stop)));
  bench::writeFile(folder + "/tighter.sp",
            bench::referenceDeck(chain, "tighter run of chain_200_a under step", "reltol=1e-7 abstol=1e-16 vntol=1e-10",
                                 tran("0.05p", stop)));

  std::map<std::string, std::vector<bench::NodeTiming>> runs;
  for (const char* name : {"reference", "default", "tighter"}) {
    bench::runNgspice(folder, std::string(name) + ".sp", std::string(name) + ".log");
    runs[name] = bench::readReference(folder + "/" + name + ".log", chain.nodes, std::string(name) + " run");
  }

  auto loose = worstAgainst(runs["default"], runs["reference"], chain.nodes);
  auto tight = worstAgainst(runs["tighter"], runs["reference"], chain.nodes);
  std::printf("chain_200_a step: defaults at STOP/100 worst ratio %.4g (%s), tighter run worst ratio %.4g (%s)\n",
              loose.ratio, loose.where.c_str(), tight.ratio, tight.where.c_str());
  EXPECT_GT(loose.ratio, 1.0);
  EXPECT_LE(tight.ratio, 0.1);
}
