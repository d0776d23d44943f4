#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "spice/kit.h"
#include "spice/ngspice.h"
#include "comparison.h"
#include "gate_list.h"
#include "liberty/liberty.h"
#include "proof_deck.h"
#include "solver/bench_deck.h"
#include "spef/spef_reader.h"
#include "stage/stage_model.h"

using namespace ubtau;
using namespace ubtau::ceffbench;
using spice::SimulationError;

namespace {

const std::string root = UBTAU_SOURCE_DIR;
const std::string casesFolder = root + "/tests/cases";
const std::string libertyPath = root + "/lib/tt/sg13g2_dfrbp_1.lib";
const std::string scratch = std::string(UBTAU_BINARY_DIR) + "/ceff-bench-test";

const ArcClass& arcClass(const std::string& label) {
  for (const auto& arc : arcClasses())
    if (arc.label() == label)
      return arc;
  throw std::runtime_error("no arc class " + label);
}

ProofNet net(const std::string& name) {
  pi::LoadPins rise({libertyPath}, pi::PinCapacitance::rise), fall({libertyPath}, pi::PinCapacitance::fall);
  auto rows = selectRows(cases::readManifest(casesFolder + "/manifest.csv"), {name});
  return loadNet(casesFolder, rows.front(), rise, fall);
}

ceff::DriverArc driver(const ArcClass& arc) {
  auto library = liberty::readLibertyFile(libertyPath);
  return ceff::findArc(library, cellName, arc.related, arc.output, arc.edge);
}

SinkRow row(const std::string& arcClassLabel, const std::string& sink, double delayRatio, double slewRatio,
            Driver driver = Driver::stage, const std::string& cell = cellName) {
  SinkRow result;
  result.driver = driver;
  result.key.cell = cell;
  auto space = arcClassLabel.find(' ');
  result.key.arc = arcClassLabel.substr(0, space);
  result.key.edge = arcClassLabel.substr(space + 1);
  result.sink = sink;
  result.delayRatio = delayRatio;
  result.slewRatio = slewRatio;
  return result;
}

std::string writeLog(const std::string& name, const std::string& text) {
  spice::makeFolders(scratch);
  std::string path = scratch + "/" + name;
  bench::writeFile(path, text);
  return path;
}

// What ngspice prints for a one-sink tree run, less the measure left out
std::string measureLines(const std::string& leftOut = "") {
  std::string text = "Circuit: * test\n\n  Measurements for Transient Analysis\n\n";
  for (const auto& [name, value] : std::vector<std::pair<std::string, std::string>>{
           {"supply", "1.200000e+00"},
           {"start_other", "1.199999e+00"},
           {"start_o_q", "5.4e-08"},
           {"delay_o_q", "2.370592e-10 targ=  6.787059e-09 trig=  6.550000e-09"},
           {"slew_o_q", "3.911224e-11 targ=  6.801532e-09 trig=  6.762420e-09"},
           {"start_t_s1_reset_b", "5.4e-08"},
           {"delay_t_s1_reset_b", "2.372413e-10 targ=  6.787241e-09 trig=  6.550000e-09"},
           {"slew_t_s1_reset_b", "4.042935e-11 targ=  6.809532e-09 trig=  6.769103e-09"}})
    if (name != leftOut)
      text += name + std::string(20 - name.size(), ' ') + "=  " + value + "\n";
  return text;
}

Probes oneSink() {
  Probes result;
  result.driver = "o_q";
  result.other = "o_q_n";
  result.sinks = {"t_s1_reset_b"};
  return result;
}

}  // namespace

// error ratio
TEST(CeffComparison, FivePercentOfTheReference) {
  EXPECT_GT(errorRatio(105.01e-12, 100e-12), 1.0);
  EXPECT_LT(errorRatio(104.99e-12, 100e-12), 1.0);
  EXPECT_GT(errorRatio(94.99e-12, 100e-12), 1.0);
  EXPECT_LT(errorRatio(95.01e-12, 100e-12), 1.0);
}

TEST(CeffComparison, TwoPicosecondFloor) {
  EXPECT_GT(errorRatio(22.01e-12, 20e-12), 1.0);
  EXPECT_LT(errorRatio(21.99e-12, 20e-12), 1.0);
  EXPECT_GT(errorRatio(17.99e-12, 20e-12), 1.0);
  EXPECT_LT(errorRatio(18.01e-12, 20e-12), 1.0);
}

TEST(CeffComparison, PlaybackTakesTheTreeAsReference) {
  auto playback = comparePlayback({cellName, "chain_5_a", "CLK-Q", "rise", OtherLoad::ceff}, 210e-12, 200e-12);
  EXPECT_NEAR(playback.ratio, 1.0, 1e-9);
}

// worst picks
TEST(CeffComparison, WorstPickPerArcClassInBothOrders) {
  for (auto driver : drivers()) {
    auto small = row("CLK-Q rise", "s1:CLK", 0.2, 0.9, driver);
    auto large = row("CLK-Q rise", "s2:CLK", 0.7, 0.1, driver);
    auto other = row("RESET_B-Q fall", "s3:D", 3.0, 3.0, driver);

    WorstByArc forward, backward;
    for (const auto& each : {small, large, other})
      forward.add(each);
    for (const auto& each : {other, large, small})
      backward.add(each);
    for (const auto* worst : {&forward, &backward}) {
      const auto* pick = worst->find(driver, cellName, "CLK-Q rise");
      ASSERT_NE(pick, nullptr);
      EXPECT_EQ(pick->delay()->sink, "s2:CLK");
      EXPECT_EQ(pick->slew()->sink, "s1:CLK");
      EXPECT_EQ(worst->find(driver, cellName, "RESET_B-Q fall")->delay()->sink, "s3:D");
      EXPECT_EQ(worst->find(driver, cellName, "CLK-Q fall"), nullptr);
    }
  }
}

TEST(CeffComparison, TwoDriversNeverMixed) {
  auto stageSmall = row("CLK-Q rise", "stage small", 0.2, 0.3, Driver::stage);
  auto stageLarge = row("CLK-Q rise", "stage large", 0.4, 0.5, Driver::stage);
  auto theveninLarge = row("CLK-Q rise", "thevenin large", 1.9, 1.6, Driver::thevenin);
  auto theveninSmall = row("CLK-Q rise", "thevenin small", 0.1, 0.1, Driver::thevenin);

  WorstByArc forward, backward;
  for (const auto& each : {stageSmall, stageLarge, theveninLarge, theveninSmall})
    forward.add(each);
  for (const auto& each : {theveninSmall, theveninLarge, stageLarge, stageSmall})
    backward.add(each);
  for (const auto* worst : {&forward, &backward}) {
    const auto* stage = worst->find(Driver::stage, cellName, "CLK-Q rise");
    const auto* thevenin = worst->find(Driver::thevenin, cellName, "CLK-Q rise");
    ASSERT_NE(stage, nullptr);
    ASSERT_NE(thevenin, nullptr);
    EXPECT_EQ(stage->delay()->sink, "stage large");
    EXPECT_EQ(stage->slew()->sink, "stage large");
    EXPECT_EQ(thevenin->delay()->sink, "thevenin large");
    EXPECT_EQ(thevenin->slew()->sink, "thevenin large");
  }

  WorstByArc onlyThevenin;
  onlyThevenin.add(theveninLarge);
  EXPECT_EQ(onlyThevenin.find(Driver::stage, cellName, "CLK-Q rise"), nullptr);
}

TEST(CeffComparison, TieKeepsTheFirst) {
  WorstByArc worst;
  worst.add(row("CLK-Q_N fall", "first", 0.5, 0.5));
  worst.add(row("CLK-Q_N fall", "second", 0.5, 0.5));
  EXPECT_EQ(worst.find(Driver::stage, cellName, "CLK-Q_N fall")->delay()->sink, "first");
  EXPECT_EQ(worst.find(Driver::stage, cellName, "CLK-Q_N fall")->slew()->sink, "first");
}

TEST(CeffComparison, TwoCellsPickedApartInBothOrders) {
  const std::string second = "sg13g2_dfrbp_2";
  auto firstSmall = row("CLK-Q rise", "one small", 0.2, 0.6, Driver::stage, cellName);
  auto firstLarge = row("CLK-Q rise", "one large", 0.5, 0.1, Driver::stage, cellName);
  auto secondSmall = row("CLK-Q rise", "two small", 0.3, 0.2, Driver::stage, second);
  auto secondLarge = row("CLK-Q rise", "two large", 0.9, 0.4, Driver::stage, second);

  WorstByArc forward, backward;
  for (const auto& each : {firstSmall, firstLarge, secondSmall, secondLarge})
    forward.add(each);
  for (const auto& each : {secondLarge, secondSmall, firstLarge, firstSmall})
    backward.add(each);
  for (const auto* worst : {&forward, &backward}) {
    const auto* one = worst->find(Driver::stage, cellName, "CLK-Q rise");
    const auto* two = worst->find(Driver::stage, second, "CLK-Q rise");
    ASSERT_NE(one, nullptr);
    ASSERT_NE(two, nullptr);
    EXPECT_EQ(one->delay()->sink, "one large");
    EXPECT_EQ(one->slew()->sink, "one small");
    EXPECT_EQ(two->delay()->sink, "two large");
    EXPECT_EQ(two->slew()->sink, "two large");
  }
}

TEST(CeffComparison, FiguresTakeTheWorstOverBothCellsInBothOrders) {
  const std::string second = "sg13g2_dfrbp_2";
  // the second cell worse in delay, the first in slew, and the other way round
  for (bool secondWorse : {true, false}) {
    auto first = row("CLK-Q rise", "s1:CLK", secondWorse ? 0.3 : 0.8, secondWorse ? 0.7 : 0.2, Driver::stage, cellName);
    auto other = row("RESET_B-Q fall", "s1:D", secondWorse ? 0.8 : 0.3, secondWorse ? 0.2 : 0.7, Driver::stage, second);
    auto firstPlayback = comparePlayback({cellName, "chain_5_u", "CLK-Q", "rise", OtherLoad::ceff}, 101e-12, 100e-12);
    auto secondPlayback = comparePlayback({second, "chain_5_u", "CLK-Q", "rise", OtherLoad::ceff}, 104e-12, 100e-12);
    for (const auto& rows : {std::vector<SinkRow>{first, other}, std::vector<SinkRow>{other, first}})
      for (const auto& playbacks : {std::vector<PlaybackRow>{firstPlayback, secondPlayback},
                                    std::vector<PlaybackRow>{secondPlayback, firstPlayback}}) {
        auto result = figures(rows, playbacks, OtherLoad::ceff, Driver::stage);
        EXPECT_DOUBLE_EQ(result.delay, 0.8);
        EXPECT_DOUBLE_EQ(result.slew, 0.7);
        EXPECT_NEAR(result.playback, 0.8, 1e-9);
        EXPECT_EQ(result.sinks, 2u);
        EXPECT_EQ(result.playbacks, 2u);
      }
  }
}

TEST(CeffComparison, FiguresKeepTheLightRowsApart) {
  auto ceffRow = row("CLK-Q rise", "s1:CLK", 0.4, 0.3);
  auto lightRow = row("CLK-Q rise", "s1:CLK", 2.0, 2.0);
  lightRow.key.otherLoad = OtherLoad::light;
  auto result = figures({ceffRow, lightRow}, {}, OtherLoad::ceff, Driver::stage);
  EXPECT_EQ(result.sinks, 1u);
  EXPECT_DOUBLE_EQ(result.delay, 0.4);
  EXPECT_DOUBLE_EQ(result.slew, 0.3);
}

TEST(CeffComparison, FiguresKeepTheDriversApart) {
  auto stageRow = row("CLK-Q rise", "s1:CLK", 0.4, 0.3, Driver::stage);
  auto theveninRow = row("CLK-Q rise", "s1:CLK", 0.6, 1.6, Driver::thevenin);
  for (const auto& rows : {std::vector<SinkRow>{stageRow, theveninRow}, std::vector<SinkRow>{theveninRow, stageRow}}) {
    auto stage = figures(rows, {}, OtherLoad::ceff, Driver::stage);
    auto thevenin = figures(rows, {}, OtherLoad::ceff, Driver::thevenin);
    EXPECT_EQ(stage.sinks, 1u);
    EXPECT_DOUBLE_EQ(stage.slew, 0.3);
    EXPECT_DOUBLE_EQ(thevenin.delay, 0.6);
    EXPECT_DOUBLE_EQ(thevenin.slew, 1.6);
  }
}

// ngspice's output
TEST(CeffRun, ReadsEveryMeasure) {
  auto run = readRun(writeLog("whole.log", measureLines()), oneSink(), "whole");
  EXPECT_DOUBLE_EQ(run.supply, 1.2);
  EXPECT_DOUBLE_EQ(run.delay.at("o_q"), 2.370592e-10);
  EXPECT_DOUBLE_EQ(run.slew.at("o_q"), 3.911224e-11);
  EXPECT_DOUBLE_EQ(run.delay.at("t_s1_reset_b"), 2.372413e-10);
  EXPECT_DOUBLE_EQ(run.slew.at("t_s1_reset_b"), 4.042935e-11);
  EXPECT_NO_THROW(checkStarts(run, oneSink(), true, "whole"));
  EXPECT_THROW(checkStarts(run, oneSink(), false, "whole"), SimulationError);
}

TEST(CeffRun, MissingMeasureFails) {
  auto path = writeLog("missing.log", measureLines("slew_t_s1_reset_b"));
  EXPECT_THROW(readRun(path, oneSink(), "missing"), SimulationError);
  path = writeLog("missing_driver_slew.log", measureLines("slew_o_q"));
  EXPECT_THROW(readRun(path, oneSink(), "missing driver slew"), SimulationError);
}

TEST(CeffRun, FailedMeasureFails) {
  auto text = measureLines("delay_t_s1_reset_b");
  text += "Error: measure  delay_t_s1_reset_b  targ(TARG) : out of interval\n"
          " .meas tran delay_t_s1_reset_b trig v(clk) val=6e-01 rise=1 td=6.4e-09 targ v(t_s1_reset_b) val=6e-01 "
          "rise=1 td=6.4e-09 failed!\n";
  EXPECT_THROW(readRun(writeLog("failed.log", text), oneSink(), "failed"), SimulationError);
}

TEST(CeffRun, GarbledValueFails) {
  auto text = measureLines("delay_o_q") + "delay_o_q           =  2.37e-1x0\n";
  EXPECT_THROW(readRun(writeLog("garbled.log", text), oneSink(), "garbled"), SimulationError);
}

TEST(CeffRun, AbsentLogFails) {
  EXPECT_THROW(readRun(scratch + "/no-such.log", oneSink(), "absent"), SimulationError);
}

TEST(CeffRun, SimulatorErrorFails) {
  auto text = measureLines() + "Error: unknown subckt: xnet o_q t_s1_reset_b chain_5_a\n";
  EXPECT_THROW(readRun(writeLog("error.log", text), oneSink(), "error"), SimulationError);
}

// the report against the deck
TEST(CeffReport, SinksMatchTheDeck) {
  auto chain = net("chain_5_a");
  ceff::DelayReport report;
  report.sinks = {{"s1:RESET_B", 100e-12, 40e-12}};
  auto matched = matchSinks(report, chain);
  ASSERT_EQ(matched.size(), 1u);
  EXPECT_EQ(matched[0].pin, "s1:RESET_B");

  report.sinks.push_back({"s2:CLK", 100e-12, 40e-12});
  EXPECT_THROW(matchSinks(report, chain), SimulationError);
  report.sinks.clear();
  EXPECT_THROW(matchSinks(report, chain), SimulationError);
}

ceff::DelayReport reportOf(const std::string& driver, double ceff, std::vector<std::string> pins) {
  ceff::DelayReport report;
  report.driver = driver;
  report.sideState = driver == "stage" ? "CLK=1,D=0" : "-";
  report.ceff = ceff;
  report.inputSlew = 60e-12;
  for (const auto& pin : pins)
    report.sinks.push_back({pin, 500e-12, 300e-12});
  return report;
}

TEST(CeffReport, PairFromOneIteration) {
  auto stage = reportOf("stage", 41.5e-15, {"s1:D", "s2:CLK"});
  auto thevenin = reportOf("thevenin", 41.5e-15, {"s2:CLK", "s1:D"});
  EXPECT_NO_THROW(checkReportPair(stage, thevenin, "pair"));

  auto other = thevenin;
  other.ceff = std::nextafter(41.5e-15, 1.0);
  EXPECT_THROW(checkReportPair(stage, other, "ceff"), SimulationError);
  EXPECT_THROW(checkReportPair(other, stage, "ceff"), SimulationError);

  other = thevenin;
  other.sinks[0].pin = "s3:D";
  EXPECT_THROW(checkReportPair(stage, other, "sinks"), SimulationError);
  other = thevenin;
  other.sinks.pop_back();
  EXPECT_THROW(checkReportPair(stage, other, "one sink fewer"), SimulationError);
  EXPECT_THROW(checkReportPair(other, stage, "one sink more"), SimulationError);
  other = thevenin;
  other.sinks.push_back(other.sinks.front());
  EXPECT_THROW(checkReportPair(stage, other, "a sink twice"), SimulationError);

  EXPECT_THROW(checkReportPair(thevenin, stage, "drivers swapped"), SimulationError);
  EXPECT_THROW(checkReportPair(stage, stage, "two stage reports"), SimulationError);
  other = thevenin;
  other.sideState = "CLK=1,D=0";
  EXPECT_THROW(checkReportPair(stage, other, "a Thevenin side state"), SimulationError);
  other = thevenin;
  other.inputSlew = 61e-12;
  EXPECT_THROW(checkReportPair(stage, other, "input slew"), SimulationError);
}

TEST(CeffReport, DriverPinRenamedForQN) {
  for (const std::string name : {"chain_5_a", "chain_5_c"}) {
    std::ifstream file(casesFolder + "/" + name + ".spef");
    std::stringstream text;
    text << file.rdbuf();
    auto renamed = spefWithDriverPin(text.str(), "Q_N", name);
    std::istringstream in(renamed);
    auto tree = spef::readNet(in, name);
    auto original = spef::readNet(casesFolder + "/" + name + ".spef");
    EXPECT_EQ(tree.name[0], "drv:Q_N") << name;
    EXPECT_EQ(tree.size(), original.size());
    EXPECT_DOUBLE_EQ(tree.totalCapacitance(), original.totalCapacitance());
    EXPECT_EQ(tree.pins.size(), original.pins.size());
  }
  EXPECT_EQ(net("chain_5_c").driverPin, "drv:Q");
  EXPECT_EQ(net("chain_5_c").driverCell, cellName);
  EXPECT_THROW(spefWithDriverPin("*D_NET n 1\n*CONN\n*I s1:D I\n*END\n", "Q_N", "no driver"), SimulationError);
}

TEST(CeffReport, DriverCellReplacedForTheSecondFlipFlop) {
  std::ifstream file(casesFolder + "/chain_5_a.spef");
  std::stringstream text;
  text << file.rdbuf();
  auto original = spef::readNet(casesFolder + "/chain_5_a.spef");
  for (const std::string pin : {"Q", "Q_N"}) {
    auto changed = spefWithDriverPin(text.str(), pin, "chain_5_a", "sg13g2_dfrbp_2");
    std::istringstream in(changed);
    auto tree = spef::readNet(in, "chain_5_a");
    EXPECT_EQ(tree.name[0], "drv:" + pin);
    EXPECT_DOUBLE_EQ(tree.totalCapacitance(), original.totalCapacitance());
    ASSERT_EQ(tree.pins.size(), original.pins.size());
    for (size_t p = 0; p < tree.pins.size(); ++p)
      EXPECT_EQ(tree.pins[p].cell, tree.pins[p].driver ? "sg13g2_dfrbp_2" : original.pins[p].cell) << tree.pins[p].name;
  }

  // a driver without a cell cannot be given one
  std::string bare = "*D_NET n 1\n*CONN\n*I drv:Q O\n*I s1:D I *D sg13g2_dfrbp_1\n*END\n";
  EXPECT_NO_THROW(spefWithDriverPin(bare, "Q_N", "bare"));
  EXPECT_THROW(spefWithDriverPin(bare, "Q", "bare", "sg13g2_dfrbp_2"), SimulationError);
}

TEST(CeffReport, UnknownNetIsRefused) {
  auto rows = cases::readManifest(casesFolder + "/manifest.csv");
  EXPECT_THROW(selectRows(rows, {"chain_5_a", "chain_7_z"}), std::invalid_argument);
  auto chosen = selectRows(rows, {"star_20_a", "chain_5_a"});
  ASSERT_EQ(chosen.size(), 2u);
  EXPECT_EQ(chosen[0].name, "chain_5_a");
  for (const auto& each : selectRows(rows, {}))
    EXPECT_TRUE(each.inRange) << each.name;
}

// start check
TEST(CeffStart, ATenthOfAPercentOfVdd) {
  double vdd = 1.2;
  EXPECT_FALSE(startWithinRail(0.0011 * vdd, 0, vdd));
  EXPECT_TRUE(startWithinRail(0.0009 * vdd, 0, vdd));
  EXPECT_FALSE(startWithinRail(-0.0011 * vdd, 0, vdd));
  EXPECT_FALSE(startWithinRail(vdd - 0.0011 * vdd, vdd, vdd));
  EXPECT_TRUE(startWithinRail(vdd - 0.0009 * vdd, vdd, vdd));
  EXPECT_FALSE(startWithinRail(vdd + 0.0011 * vdd, vdd, vdd));
}

// input slews
TEST(CeffDraw, OffTheGridAndRepeatable) {
  auto index = driver(arcClass("CLK-Q rise")).delay.index1;
  std::vector<double> first, second;
  for (std::uint64_t job = 0; job < 200; ++job) {
    first.push_back(drawSlew(7301 + job, index));
    second.push_back(drawSlew(7301 + job, index));
  }
  EXPECT_EQ(first, second);
  for (double slew : first) {
    EXPECT_GE(slew, index.front());
    EXPECT_LE(slew, index.back());
    for (double value : index)
      EXPECT_GT(std::fabs(slew - value), 0.01 * value) << slew;
  }
  EXPECT_GT(std::set<double>(first.begin(), first.end()).size(), 190u);
  EXPECT_NE(drawSlew(1, index), drawSlew(2, index));
}

TEST(CeffDraw, ANetDrawsTheSameSlewsWhateverElseRuns) {
  EXPECT_EQ(jobSeed(7301, "chain_200_a", 2), jobSeed(7301, "chain_200_a", 2));
  EXPECT_NE(jobSeed(7301, "chain_200_a", 2), jobSeed(7301, "chain_200_b", 2));
  EXPECT_NE(jobSeed(7301, "chain_200_a", 2), jobSeed(7301, "chain_200_a", 3));
  EXPECT_NE(jobSeed(7301, "chain_200_a", 2), jobSeed(7302, "chain_200_a", 2));
}

TEST(CeffDraw, UnitUniformUsesTheTopBits) {
  EXPECT_EQ(unitUniform(0), 0.0);
  EXPECT_LT(unitUniform(~std::uint64_t(0)), 1.0);
  EXPECT_EQ(unitUniform(std::uint64_t(1) << 63), 0.5);
}

// testbench text
DeckSetup textSetup() {
  DeckSetup setup;
  setup.corner = "tt";
  setup.cell = cellName;
  setup.header = "* models and cells";
  setup.options = "reltol=1e-5 trtol=0.3";
  setup.stepCeiling = 10e-12;
  setup.cellPorts = {"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"};
  setup.templateFolder = root + "/decks";
  return setup;
}

TEST(CeffDeck, InstantiatesTheSetupsCell) {
  auto chain = net("chain_5_a");
  const auto& arc = arcClass("CLK-Q_N fall");
  auto setup = textSetup();
  setup.cell = "sg13g2_dfrbp_2";
  auto text = proofDeck(setup, chain, arc, driver(arc), {0.2e-9, 7.5e-15, 7.5e-15, true, clockDeckState(arc)});
  EXPECT_NE(text.find("xdut o_q o_q_n CLK D RESET_B vdd_dut 0 sg13g2_dfrbp_2\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("sg13g2_dfrbp_1"), std::string::npos);
}

TEST(CeffDeck, FullTreeOfChain5a) {
  auto chain = net("chain_5_a");
  const auto& arc = arcClass("CLK-Q rise");
  DeckPoint point{0.2e-9, 7.5e-15, 7.5e-15, true, clockDeckState(arc)};
  auto text = proofDeck(textSetup(), chain, arc, driver(arc), point);

  ASSERT_EQ(chain.sinks.size(), 1u);
  EXPECT_EQ(chain.sinks[0].node, "t_s1_reset_b");
  char sinkLoad[96];
  std::snprintf(sinkLoad, sizeof sinkLoad, "cload_t_s1_reset_b t_s1_reset_b 0 %.10g\n",
                chain.sinks[0].riseCapacitance);
  EXPECT_GT(chain.sinks[0].riseCapacitance, 1e-15);
  EXPECT_NE(text.find(sinkLoad), std::string::npos) << text;
  EXPECT_NE(text.find("xdut o_q o_q_n CLK D RESET_B vdd_dut 0 sg13g2_dfrbp_1\n"), std::string::npos);
  EXPECT_NE(text.find("xnet o_q t_s1_reset_b chain_5_a\n"), std::string::npos);
  EXPECT_NE(text.find("cother o_q_n 0 7.5e-15\n"), std::string::npos);
  EXPECT_NE(text.find("* side state D=0>D=1\n.param d_prep=0 d_measured={vdd}\n"), std::string::npos);
  EXPECT_NE(text.find(".meas tran delay_t_s1_reset_b trig v(CLK) val={thin*vdd} rise=1 td={ta} "
                      "targ v(t_s1_reset_b) val={thout*vdd} rise=1 td={ta}"),
            std::string::npos);
  EXPECT_NE(text.find(".meas tran delay_o_q trig v(CLK)"), std::string::npos);
  EXPECT_NE(text.find(".meas tran slew_t_s1_reset_b trig v(t_s1_reset_b) val={first*vdd} rise=1 td={ta} "
                      "targ v(t_s1_reset_b) val={last*vdd} rise=1 td={ta}"),
            std::string::npos);
  EXPECT_NE(text.find(".meas tran slew_o_q trig v(o_q) val={first*vdd} rise=1 td={ta} "
                      "targ v(o_q) val={last*vdd} rise=1 td={ta}"),
            std::string::npos);
  EXPECT_NE(text.find(".meas tran start_t_s1_reset_b find v(t_s1_reset_b) at={ta}"), std::string::npos);
  EXPECT_NE(text.find(".meas tran start_other find v(o_q_n) at={ta}"), std::string::npos);
  EXPECT_EQ(text.find("{{"), std::string::npos);
  EXPECT_NO_THROW(checkDeckState(arc, text, "D=0>D=1", "chain_5_a"));

  point.fullTree = false;
  auto lumped = proofDeck(textSetup(), chain, arc, driver(arc), point);
  EXPECT_NE(lumped.find("cload_o_q o_q 0 7.5e-15\n"), std::string::npos);
  EXPECT_EQ(lumped.find("xnet"), std::string::npos);
  EXPECT_EQ(lumped.find("slew_t_"), std::string::npos);
  EXPECT_NE(lumped.find(".meas tran slew_o_q "), std::string::npos);
}

TEST(CeffDeck, ClearFallsOnTheSideState) {
  auto chain = net("chain_5_a");
  const auto& arc = arcClass("RESET_B-Q fall");
  DeckPoint point{0.2e-9, 7.5e-15, 7.5e-15, true, parseSideState(arc, "CLK=1,D=0", "test")};
  auto text = proofDeck(textSetup(), chain, arc, driver(arc), point);
  EXPECT_NE(text.find("* side state CLK=1,D=0\n.param clock_side={vdd} d_side=0\n"), std::string::npos);
  EXPECT_NE(text.find("trig v(RESET_B) val={thin*vdd} fall=1 td={ta} targ v(t_s1_reset_b) val={thout*vdd} fall=1"),
            std::string::npos);
  char sinkLoad[96];
  std::snprintf(sinkLoad, sizeof sinkLoad, "t_s1_reset_b 0 %.10g\n", chain.sinks[0].fallCapacitance);
  EXPECT_NE(text.find(sinkLoad), std::string::npos);
}

// side states against the .stage file
TEST(CeffSideState, NamesParsedAndRefused) {
  const auto& clear = arcClass("RESET_B-Q fall");
  const auto& clock = arcClass("CLK-Q_N rise");
  auto state = parseSideState(clear, "CLK=0,D=1", "test");
  EXPECT_TRUE(state.async);
  EXPECT_FALSE(state.clock);
  EXPECT_TRUE(state.data);
  EXPECT_EQ(state.name(), "CLK=0,D=1");
  state = parseSideState(clock, "D=1>D=0", "test");
  EXPECT_TRUE(state.dataBefore);
  EXPECT_FALSE(state.dataAt);
  EXPECT_EQ(state.name(), "D=1>D=0");

  for (const std::string garbled : {"-", "", "CLK=1", "CLK=2,D=0", "CLK=1,D=0,", "CLK=1,X=0", "D=0,CLK=1",
                                    "CLK=1,D=01", "D=0>D=1"})
    EXPECT_THROW(parseSideState(clear, garbled, "test"), SimulationError) << garbled;
  for (const std::string garbled : {"-", "D=0", "D=0>D=2", "D=0>>D=1", "CLK=1,D=0", "Q=0>D=1"})
    EXPECT_THROW(parseSideState(clock, garbled, "test"), SimulationError) << garbled;
}

TEST(CeffSideState, HeldStatesListed) {
  const auto& clear = arcClass("RESET_B-Q fall");
  auto held = parseHeldStates(clear, "CLK=0,D=0;CLK=1,D=0", "test");
  ASSERT_EQ(held.size(), 2u);
  EXPECT_EQ(held[0].name(), "CLK=0,D=0");
  EXPECT_EQ(held[1].name(), "CLK=1,D=0");
  EXPECT_EQ(heldStatesText(held), "CLK=0,D=0;CLK=1,D=0");
  EXPECT_EQ(parseHeldStates(clear, "CLK=1,D=1", "test").size(), 1u);

  for (const std::string garbled : {"", ";", "CLK=0,D=0;", ";CLK=0,D=0", "CLK=0,D=0;;CLK=1,D=0",
                                    "CLK=0,D=0;CLK=0,D=0", "CLK=0,D=0;D=0>D=1", "CLK=0,D=0,CLK=1,D=0"})
    EXPECT_THROW(parseHeldStates(clear, garbled, "test"), SimulationError) << garbled;
}

TEST(CeffRun, SlowestOverHeldStatesInBothOrders) {
  RunResult early, late;
  early.delay = {{"o_q", 200e-12}, {"t_s1_d", 210e-12}};
  early.slew = {{"o_q", 46e-12}, {"t_s1_d", 47e-12}};
  late.delay = {{"o_q", 202e-12}, {"t_s1_d", 212e-12}};
  late.slew = {{"o_q", 36e-12}, {"t_s1_d", 37e-12}};
  for (bool earlyFirst : {true, false}) {
    RunResult kept;
    keepSlowest(kept, earlyFirst ? early : late);
    keepSlowest(kept, earlyFirst ? late : early);
    EXPECT_EQ(kept.delay.at("o_q"), 202e-12);
    EXPECT_EQ(kept.delay.at("t_s1_d"), 212e-12);
    // the slew of one state and the delay of another, as the tables keep them
    EXPECT_EQ(kept.slew.at("o_q"), 46e-12);
    EXPECT_EQ(kept.slew.at("t_s1_d"), 47e-12);
  }

  RunResult other = late;
  other.delay.erase("t_s1_d");
  other.slew.erase("t_s1_d");
  RunResult kept;
  keepSlowest(kept, early);
  EXPECT_THROW(keepSlowest(kept, other), std::logic_error);
}

TEST(CeffSideState, ClockDeckSetsTheStageFileState) {
  auto file = stage::readStageFile(root + "/lib/tt/sg13g2_dfrbp_1.stage", cellName, "tt");
  auto chain = net("chain_5_a");
  for (const auto& arc : arcClasses()) {
    if (arc.async())
      continue;
    auto held = file.heldStates(arc.related, arc.output, arc.edgeName());
    ASSERT_EQ(held.size(), 1u) << arc.label();
    const auto& waveforms = *held.front();
    EXPECT_EQ(waveforms.sideState, clockDeckState(arc).name()) << arc.label();
    for (const auto& point : waveforms.points)
      ASSERT_EQ(point.sideState, clockDeckState(arc).name()) << arc.label();

    auto state = parseSideState(arc, waveforms.sideState, arc.label());
    auto text = proofDeck(textSetup(), chain, arc, driver(arc), {0.2e-9, 7.5e-15, 7.5e-15, true, state});
    EXPECT_NO_THROW(checkDeckState(arc, text, state.name(), arc.label()));

    // the opposite move would not give the output this edge
    auto opposite = state;
    std::swap(opposite.dataBefore, opposite.dataAt);
    EXPECT_THROW(proofDeck(textSetup(), chain, arc, driver(arc), {0.2e-9, 7.5e-15, 7.5e-15, true, opposite}),
                 SimulationError);
    EXPECT_THROW(checkDeckState(arc, text, opposite.name(), arc.label()), SimulationError);
  }
}

TEST(CeffSideState, AsyncDeckSetsTheStageFileState) {
  auto file = stage::readStageFile(root + "/lib/tt/sg13g2_dfrbp_1.stage", cellName, "tt");
  auto chain = net("chain_5_a");
  for (const auto& label : {"RESET_B-Q fall", "RESET_B-Q_N rise"}) {
    const auto& arc = arcClass(label);
    const stage::ArcWaveforms* chosen = nullptr;
    for (const auto* waveforms : file.heldStates(arc.related, arc.output, arc.edgeName()))
      if (waveforms->sideState != "CLK=1,D=0") {
        chosen = waveforms;
        break;
      }
    ASSERT_NE(chosen, nullptr) << label;

    auto state = parseSideState(arc, chosen->sideState, label);
    auto text = proofDeck(textSetup(), chain, arc, driver(arc), {0.2e-9, 7.5e-15, 7.5e-15, true, state});
    std::string levels = std::string(".param clock_side=") + (state.clock ? "{vdd}" : "0") +
                         " d_side=" + (state.data ? "{vdd}" : "0") + "\n";
    EXPECT_NE(text.find("* side state " + chosen->sideState + "\n" + levels), std::string::npos) << text;
    auto written = deckSideState(arc, text, label);
    EXPECT_EQ(written.levels.name(), chosen->sideState);
    EXPECT_EQ(written.comment, chosen->sideState);
    EXPECT_NO_THROW(checkDeckState(arc, text, chosen->sideState, label));

    // a file state other than the deck's
    auto other = state;
    other.data = !other.data;
    EXPECT_THROW(checkDeckState(arc, text, other.name(), label), SimulationError);
    other = state;
    other.clock = !other.clock;
    EXPECT_THROW(checkDeckState(arc, text, other.name(), label), SimulationError);
  }
}

TEST(CeffSideState, DeckThatSetsAnotherStateIsRefused) {
  const auto& arc = arcClass("RESET_B-Q_N rise");
  auto text = proofDeck(textSetup(), net("chain_5_a"), arc, driver(arc),
                        {0.2e-9, 7.5e-15, 7.5e-15, true, parseSideState(arc, "CLK=0,D=1", "test")});
  ASSERT_NO_THROW(checkDeckState(arc, text, "CLK=0,D=1", "test"));
  auto replaced = [&](const std::string& from, const std::string& to) {
    auto copy = text;
    auto at = copy.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    return at == std::string::npos ? copy : copy.replace(at, from.size(), to);
  };

  // levels and comment each against the report
  EXPECT_THROW(checkDeckState(arc, replaced("d_side={vdd}", "d_side=0"), "CLK=0,D=1", "levels"), SimulationError);
  EXPECT_THROW(checkDeckState(arc, replaced("* side state CLK=0,D=1", "* side state CLK=1,D=1"), "CLK=0,D=1",
                              "comment"),
               SimulationError);
  // levels the deck cannot read, or none
  EXPECT_THROW(checkDeckState(arc, replaced("d_side={vdd}", "d_side=0.6"), "CLK=0,D=1", "half"), SimulationError);
  EXPECT_THROW(checkDeckState(arc, replaced(" d_side={vdd}", ""), "CLK=0,D=1", "no d_side"), SimulationError);
  EXPECT_THROW(checkDeckState(arc, replaced(".param clock_side=", "* .param clock_side="), "CLK=0,D=1", "no line"),
               SimulationError);
  EXPECT_THROW(checkDeckState(arc, replaced("* side state CLK=0,D=1\n", ""), "CLK=0,D=1", "no comment"),
               SimulationError);
  EXPECT_THROW(checkDeckState(arc, text + ".param clock_side=0 d_side={vdd}\n", "CLK=0,D=1", "two lines"),
               SimulationError);
  // a garbled report state
  EXPECT_THROW(checkDeckState(arc, text, "CLK=0;D=1", "garbled"), SimulationError);
  // a clock arc's deck read as a clear's
  const auto& clock = arcClass("CLK-Q_N rise");
  auto clockText = proofDeck(textSetup(), net("chain_5_a"), clock, driver(clock),
                             {0.2e-9, 7.5e-15, 7.5e-15, true, clockDeckState(clock)});
  EXPECT_THROW(checkDeckState(arc, clockText, "CLK=0,D=1", "kind"), SimulationError);
  EXPECT_THROW(proofDeck(textSetup(), net("chain_5_a"), arc, driver(arc),
                         {0.2e-9, 7.5e-15, 7.5e-15, true, clockDeckState(clock)}),
               SimulationError);
}

// one short ngspice run of the full tree
TEST(CeffNgspice, Chain5aClockToQRise) {
  auto kit = spice::locateKitFromEnvironment();
  const auto& corner = spice::findCorner("tt");
  auto chain = net("chain_5_a");
  const auto& arc = arcClass("CLK-Q rise");
  DeckSetup setup;
  setup.corner = "tt";
  setup.cell = cellName;
  setup.header = ".lib " + kit.modelLibrary + " " + corner.modelSection + "\n.temp 25\n.param vdd=1.2\n.include " +
                 kit.netlist;
  setup.options = "reltol=1e-5 trtol=0.3";
  setup.stepCeiling = 10e-12;
  setup.cellPorts = spice::subcircuitPorts(kit.netlist, cellName);
  setup.templateFolder = root + "/decks";
  DeckPoint point{0.15e-9, 6e-15, 6e-15, true, clockDeckState(arc)};

  std::string folder = scratch + "/chain_5_a";
  spice::makeFolders(folder);
  std::remove((folder + "/tree.log").c_str());
  bench::writeFile(folder + "/tree.sp", proofDeck(setup, chain, arc, driver(arc), point));
  runNgspice(folder, "tree.sp", "tree.log", kit.spiceInit);
  auto plan = probes(arc, chain, true);
  auto run = readRun(folder + "/tree.log", plan, "chain_5_a");
  EXPECT_NO_THROW(checkStarts(run, plan, true, "chain_5_a"));
  double driverDelay = run.delay.at("o_q"), sinkDelay = run.delay.at("t_s1_reset_b");
  EXPECT_GT(driverDelay, 50e-12);
  EXPECT_LT(driverDelay, 1e-9);
  EXPECT_GT(sinkDelay, driverDelay);
  EXPECT_GT(run.slew.at("t_s1_reset_b"), 5e-12);
  EXPECT_GT(run.slew.at("o_q"), 5e-12);
  EXPECT_LE(run.slew.at("o_q"), run.slew.at("t_s1_reset_b"));
}

// the gate's list of net, cell and arc class
std::string gateText(const std::vector<std::string>& cells, const std::string& extra = "") {
  std::string text = "# made up for the test\nnet,cell,arc_class\n";
  for (const auto& cell : cells)
    for (const auto& arc : arcClasses())
      text += "chain_5_u," + cell + "," + arc.label() + "\n";
  return text + extra;
}

std::string gateRefusal(const std::string& name, const std::string& text) {
  auto path = writeLog(name, text);
  try {
    readGateList(path);
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

TEST(CeffGate, ReadsBothCellsInOrder) {
  auto path = writeLog("gate.csv", gateText({"sg13g2_dfrbp_2", cellName}, "star_200_u,sg13g2_dfrbp_2,CLK-Q fall\n"));
  auto entries = readGateList(path);
  ASSERT_EQ(entries.size(), 13u);
  EXPECT_EQ(entries[0].cell, "sg13g2_dfrbp_2");
  EXPECT_EQ(entries[0].net, "chain_5_u");
  EXPECT_EQ(arcClasses()[entries[5].arc].label(), "RESET_B-Q_N rise");
  EXPECT_EQ(entries[12].net, "star_200_u");
  EXPECT_EQ(arcClasses()[entries[12].arc].label(), "CLK-Q fall");
  EXPECT_EQ(gateNets(entries), (std::vector<std::string>{"chain_5_u", "star_200_u"}));
  EXPECT_EQ(gateCells(entries), (std::vector<std::string>{cellName, "sg13g2_dfrbp_2"}));
}

TEST(CeffGate, UnknownCellRefused) {
  auto message = gateRefusal("gate_cell.csv", gateText({cellName}, "chain_5_u,sg13g2_nocell_1,CLK-Q rise\n"));
  EXPECT_NE(message.find("gate_cell.csv:9"), std::string::npos) << message;
  EXPECT_NE(message.find("sg13g2_nocell_1"), std::string::npos) << message;
}

TEST(CeffGate, GarbledRowsRefused) {
  for (const std::string row : {"chain_5_u,sg13g2_dfrbp_1", "chain_5_u,sg13g2_dfrbp_1,CLK-Q rise,extra",
                                "chain_5_u,,CLK-Q rise", ",sg13g2_dfrbp_1,CLK-Q rise", "chain_5_u,sg13g2_dfrbp_1,",
                                "chain_5_u, sg13g2_dfrbp_1,CLK-Q rise", "chain_5_u,sg13g2_dfrbp_1,CLK-Q_rise",
                                "chain_5_u,sg13g2_dfrbp_1,RESET_B-Q rise", "", "chain_5_u;sg13g2_dfrbp_1;CLK-Q rise"}) {
    auto message = gateRefusal("gate_garbled.csv", gateText({cellName}, row + "\n"));
    EXPECT_NE(message.find("gate_garbled.csv:9"), std::string::npos) << "'" << row << "': " << message;
  }
  auto message = gateRefusal("gate_header.csv", "net,arc_class,cell\nchain_5_u,CLK-Q rise,sg13g2_dfrbp_1\n");
  EXPECT_NE(message.find("gate_header.csv:1"), std::string::npos) << message;
}

TEST(CeffGate, RepeatedTripleRefused) {
  auto message = gateRefusal("gate_twice.csv", gateText({cellName}, "chain_5_u,sg13g2_dfrbp_1,CLK-Q_N fall\n"));
  EXPECT_NE(message.find("gate_twice.csv:9"), std::string::npos) << message;
  EXPECT_NE(message.find("twice"), std::string::npos) << message;

  // the same net and arc class for the other cell is no repeat
  EXPECT_EQ(gateRefusal("gate_other_cell.csv", gateText({cellName, "sg13g2_dfrbp_2"})), "");
}

TEST(CeffGate, MissingOrEmptyFileRefused) {
  std::string absent = scratch + "/no-such-gate.csv";
  try {
    readGateList(absent);
    ADD_FAILURE() << "a missing gate list was read";
  } catch (const std::exception& error) {
    EXPECT_NE(std::string(error.what()).find(absent), std::string::npos) << error.what();
  }
  EXPECT_NE(gateRefusal("gate_empty.csv", ""), "");
  EXPECT_NE(gateRefusal("gate_comments.csv", "# nothing else\n"), "");
  EXPECT_NE(gateRefusal("gate_header_only.csv", "net,cell,arc_class\n"), "");
}

TEST(CeffGate, EveryArcClassOfEveryCellListed) {
  std::string text = gateText({cellName, "sg13g2_dfrbp_2"});
  const std::string row = "chain_5_u,sg13g2_dfrbp_2,RESET_B-Q fall\n";
  text.erase(text.find(row), row.size());
  auto message = gateRefusal("gate_lacking.csv", text);
  EXPECT_NE(message.find("sg13g2_dfrbp_2 has no net for RESET_B-Q fall"), std::string::npos) << message;
}

TEST(CeffGate, CellListParsedAndRefused) {
  EXPECT_EQ(parseCellList("sg13g2_dfrbp_2,sg13g2_dfrbp_1"), (std::vector<std::string>{"sg13g2_dfrbp_2", cellName}));
  for (const std::string text : {"", "sg13g2_dfrbp_1,", "sg13g2_dfrbp_1,sg13g2_dfrbp_1", "sg13g2_nocell_1",
                                 "sg13g2_dfrbp_1 ,sg13g2_dfrbp_2"})
    EXPECT_THROW(parseCellList(text), std::invalid_argument) << "'" << text << "'";
}

TEST(CeffGate, CommittedListHoldsBothCellsOnUnseenNets) {
  auto entries = readGateList(root + "/benches/ceff/unseen_gate.csv");
  EXPECT_EQ(gateCells(entries), proofCells());
  auto manifest = cases::readManifest(casesFolder + "/unseen/manifest.csv");
  auto rows = selectRows(manifest, gateNets(entries));
  int sinks = 0;
  for (const auto& entry : entries)
    for (const auto& row : rows)
      if (row.name == entry.net)
        sinks += row.sinks;
  EXPECT_GE(sinks, 200);
}

TEST(CeffNetlist, SubcircuitNamesInOrder) {
  auto path = writeLog("cells.spice", "* cells\n.subckt sg13g2_dfrbp_2 Q Q_N\n.ends\n.SUBCKT inner a b\n.ends\n"
                                      "x1 a b inner\n");
  EXPECT_EQ(subcircuitNames(path), (std::vector<std::string>{"sg13g2_dfrbp_2", "inner"}));
  EXPECT_THROW(subcircuitNames(scratch + "/no-such.spice"), SimulationError);
}
