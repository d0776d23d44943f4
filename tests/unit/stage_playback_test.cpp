#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>

#include "cases/cases.h"
#include "spice/ngspice.h"
#include "playback.h"

using namespace ubtau;
using namespace ubtau::stagebench;
using spice::SimulationError;

namespace {

constexpr double pico = 1e-12;

PlaybackRow row(const std::string& pin, double ubtauDelay, double ngspiceDelay, double ubtauSlew,
                double ngspiceSlew) {
  PlaybackRow result;
  result.net = "chain_5_c";
  result.arc = "CLK-Q";
  result.edge = "rise";
  result.pin = pin;
  result.ubtauDelay = ubtauDelay;
  result.ngspiceDelay = ngspiceDelay;
  result.ubtauSlew = ubtauSlew;
  result.ngspiceSlew = ngspiceSlew;
  return result;
}

}  // namespace

// Limit

TEST(StagePlaybackLimit, HalfAPercentOnBothSides) {
  EXPECT_LT(playbackRatio(100.499 * pico, 100 * pico), 1);
  EXPECT_GT(playbackRatio(100.501 * pico, 100 * pico), 1);
  EXPECT_LT(playbackRatio(99.501 * pico, 100 * pico), 1);
  EXPECT_GT(playbackRatio(99.499 * pico, 100 * pico), 1);
  EXPECT_NEAR(playbackRatio(101 * pico, 100 * pico), 2, 1e-9);
}

TEST(StagePlaybackLimit, TenthOfAPicosecondOnBothSides) {
  // 0.5% of 10 ps is 0.05 ps, under the floor
  EXPECT_LT(playbackRatio(10.099 * pico, 10 * pico), 1);
  EXPECT_GT(playbackRatio(10.101 * pico, 10 * pico), 1);
  EXPECT_LT(playbackRatio(9.901 * pico, 10 * pico), 1);
  EXPECT_GT(playbackRatio(9.899 * pico, 10 * pico), 1);
  EXPECT_NEAR(playbackRatio(10.2 * pico, 10 * pico), 2, 1e-9);
}

TEST(StagePlaybackLimit, NonFiniteIsRefused) {
  EXPECT_THROW(playbackRatio(NAN, 10 * pico), std::invalid_argument);
  EXPECT_THROW(playbackRatio(10 * pico, INFINITY), std::invalid_argument);
  EXPECT_THROW(row("s1:D", 1e-10, 1e-10, NAN, 1e-11).slewRatio(), std::invalid_argument);
}

// Worst sink

TEST(StagePlaybackWorst, UnequalValuesInBothOrders) {
  PlaybackRow near = row("s1:D", 100.1 * pico, 100 * pico, 50.3 * pico, 50 * pico);
  PlaybackRow far = row("s2:D", 100.4 * pico, 100 * pico, 50.1 * pico, 50 * pico);
  for (bool nearFirst : {true, false}) {
    std::vector<PlaybackRow> rows{nearFirst ? near : far, nearFirst ? far : near};
    auto delay = worstPlayback(rows, "delay");
    EXPECT_EQ(rows[delay.row].pin, "s2:D");
    EXPECT_NEAR(delay.ratio, 0.8, 1e-9);
    auto slew = worstPlayback(rows, "slew");
    EXPECT_EQ(rows[slew.row].pin, "s1:D");
    EXPECT_NEAR(slew.ratio, 1.2, 1e-9);
  }
}

TEST(StagePlaybackWorst, TieKeepsTheFirstAndNothingIsRefused) {
  std::vector<PlaybackRow> rows{row("s1:D", 101 * pico, 100 * pico, 50 * pico, 50 * pico),
                                row("s2:D", 101 * pico, 100 * pico, 50 * pico, 50 * pico)};
  EXPECT_EQ(worstPlayback(rows, "delay").row, 0u);
  EXPECT_THROW(worstPlayback({}, "delay"), std::invalid_argument);
  EXPECT_THROW(worstPlayback(rows, "cross"), std::invalid_argument);
}

// Logs

namespace {

PlaybackProbes probes() {
  PlaybackProbes result;
  result.driver = "pin";
  result.sinks = {"t_s1_d"};
  return result;
}

std::string log(const std::string& replace = "", const std::string& with = "") {
  std::string text =
      "Circuit: * ubtau stage playback\n"
      "  Measurements for Transient Analysis\n\n"
      "gate_slew           =  4.85100e-10\n"
      "gate_ceff           =  1.23457e-14\n"
      "supply              =  1.200000e+00 at=  5.000000e-11\n"
      "start_pin           =  1.000000e-05 at=  5.000000e-11\n"
      "start_t_s1_d        =  2.000000e-06 at=  5.000000e-11\n"
      "delay_pin           =  1.500000e-10 targ=  2.000000e-10 trig=  5.000000e-11\n"
      "delay_t_s1_d        =  1.700000e-10 targ=  2.200000e-10 trig=  5.000000e-11\n"
      "slew_pin            =  4.000000e-11 targ=  2.200000e-10 trig=  1.800000e-10\n"
      "slew_t_s1_d         =  5.000000e-11 targ=  2.500000e-10 trig=  2.000000e-10\n";
  if (!replace.empty()) {
    auto at = text.find(replace);
    EXPECT_NE(at, std::string::npos) << replace;
    text.replace(at, replace.size(), with);
  }
  return text;
}

}  // namespace

TEST(StagePlaybackLog, ReadsEveryNodeAndThePoint) {
  auto run = readPlaybackLog(log(), probes(), "test");
  EXPECT_DOUBLE_EQ(run.inputSlew, 4.851e-10);
  EXPECT_DOUBLE_EQ(run.ceff, 1.23457e-14);
  EXPECT_DOUBLE_EQ(run.delay.at("t_s1_d"), 1.7e-10);
  EXPECT_DOUBLE_EQ(run.slew.at("pin"), 4e-11);
  EXPECT_DOUBLE_EQ(run.start.at("t_s1_d"), 2e-6);
}

TEST(StagePlaybackLog, MissingGarbledFailedOrNonFiniteMeasureFails) {
  EXPECT_THROW(readPlaybackLog(log("slew_t_s1_d         =  5.000000e-11", ""), probes(), "test"), SimulationError);
  EXPECT_THROW(readPlaybackLog(log("gate_ceff           =  1.23457e-14", ""), probes(), "test"), SimulationError);
  EXPECT_THROW(readPlaybackLog(log("delay_pin           =  1.500000e-10", "delay_pin           =  1.5e-1O"),
                               probes(), "test"),
               SimulationError);
  EXPECT_THROW(readPlaybackLog(log("delay_t_s1_d        =  1.700000e-10",
                                   " .meas tran delay_t_s1_d trig at={tin} targ v(t_s1_d) val={thout*vdd} "
                                   "rise=1 failed!"),
                               probes(), "test"),
               SimulationError);
  EXPECT_THROW(readPlaybackLog(log("start_pin           =  1.000000e-05", "start_pin           =  nan"), probes(),
                               "test"),
               SimulationError);
  EXPECT_THROW(readPlaybackLog(log("Circuit:", "Error: unknown subckt: xnet pin t_s1_d nokit\nCircuit:"), probes(),
                               "test"),
               SimulationError);
  EXPECT_THROW(readPlaybackLogFile(testing::TempDir() + "stage_playback_no_such.log", probes(), "test"),
               SimulationError);
}

TEST(StagePlaybackLog, StartsJustPastATenthOfAPercentFail) {
  auto run = readPlaybackLog(log(), probes(), "test");
  EXPECT_NO_THROW(checkStarts(run, true, "test"));
  run.start["t_s1_d"] = 1.19e-3;
  EXPECT_NO_THROW(checkStarts(run, true, "test"));
  run.start["t_s1_d"] = 1.21e-3;
  EXPECT_THROW(checkStarts(run, true, "test"), SimulationError);
  EXPECT_THROW(checkStarts(readPlaybackLog(log(), probes(), "test"), false, "test"), SimulationError);
}

// Reports

namespace {

ceff::DelayReport report() {
  ceff::DelayReport result;
  result.net = "chain_5_c";
  result.relatedPin = "CLK";
  result.outputPin = "Q";
  result.edge = "rise";
  result.driver = "stage";
  result.inputSlew = 4.851e-10;
  result.ceff = 1.23457e-14;
  result.driverDelay = 1.5e-10;
  result.driverSlew = 4e-11;
  return result;
}

const PlaybackRequest request{"chain_5_c", "CLK", "Q", "rise", 4.851e-10};

}  // namespace

TEST(StagePlaybackReport, CeffOrSlewOtherThanTheRunsIsRefused) {
  auto run = readPlaybackLog(log(), probes(), "test");
  EXPECT_NO_THROW(checkSamePoint(report(), run, "test"));

  auto ceff = report();
  ceff.ceff *= 1 + 5e-6;
  EXPECT_NO_THROW(checkSamePoint(ceff, run, "test"));
  ceff.ceff = report().ceff * (1 + 2e-5);
  EXPECT_THROW(checkSamePoint(ceff, run, "test"), SimulationError);

  auto slew = report();
  slew.inputSlew *= 1 - 2e-5;
  EXPECT_THROW(checkSamePoint(slew, run, "test"), SimulationError);
}

TEST(StagePlaybackReport, AnotherRequestOrDriverIsRefused) {
  EXPECT_NO_THROW(checkReport(report(), request, "test"));

  auto slew = report();
  slew.inputSlew *= 1.00001;
  EXPECT_THROW(checkReport(slew, request, "test"), SimulationError);
  auto thevenin = report();
  thevenin.driver = "thevenin";
  EXPECT_THROW(checkReport(thevenin, request, "test"), SimulationError);
  auto other = report();
  other.outputPin = "Q_N";
  EXPECT_THROW(checkReport(other, request, "test"), SimulationError);
  auto net = report();
  net.net = "chain_5_a";
  EXPECT_THROW(checkReport(net, request, "test"), SimulationError);
  auto noCeff = report();
  noCeff.ceff = 0;
  EXPECT_THROW(checkReport(noCeff, request, "test"), SimulationError);
  auto noDriver = report();
  noDriver.driverSlew = NAN;
  EXPECT_THROW(checkReport(noDriver, request, "test"), SimulationError);
}

// Light net

namespace {

std::string manifestRow(const std::string& name, double totalLoad, bool inRange) {
  char load[32];
  std::snprintf(load, sizeof load, "%.6f", totalLoad);
  return name + ",cases,chain,5,1,1001,FF,OHM,no,5.0," + load + ",240.000," + (inRange ? "yes" : "no") + "," + name +
         ".spef," + name + ".sp," + name + ".v\n";
}

std::vector<cases::ManifestRow> manifest(const std::vector<std::string>& rows) {
  std::string path = testing::TempDir() + "stage_playback_manifest.csv";
  {
    std::ofstream out(path);
    out << "# a small manifest written by stage_playback_tests\n"
        << "name,set,topology,nodes,sinks,seed,c_unit,r_unit,name_map,wire_ff,total_load_ff,limit_ff,in_range,spef,"
           "deck,verilog\n";
    for (const auto& row : rows)
      out << row;
  }
  auto read = cases::readManifest(path);
  std::remove(path.c_str());
  return read;
}

}  // namespace

TEST(StagePlaybackLightNet, LeastTotalLoadInBothOrders) {
  auto light = manifestRow("chain_5_c", 10.276502, true), heavier = manifestRow("chain_5_a", 10.402387, true);
  EXPECT_EQ(lightestRow(manifest({light, heavier})).name, "chain_5_c");
  EXPECT_EQ(lightestRow(manifest({heavier, light})).name, "chain_5_c");
}

TEST(StagePlaybackLightNet, OutOfRangeRowsAreSkippedAndNoneIsRefused) {
  auto lighter = manifestRow("chain_5_x", 3.0, false), inRange = manifestRow("chain_5_a", 10.402387, true);
  EXPECT_EQ(lightestRow(manifest({lighter, inRange})).name, "chain_5_a");
  EXPECT_THROW(lightestRow(manifest({lighter})), std::invalid_argument);
}

// Pending list

namespace {

const char* key = "misses:chain_5_c/s1:D/stage-playback-slew-tt-CLK-Q-rise";

PlaybackRow slewRow(double ngspiceSlew) {
  return row("s1:D", 100 * pico, 100 * pico, 50 * pico, ngspiceSlew);
}

}  // namespace

TEST(StagePlaybackPending, KeyText) {
  EXPECT_EQ(playbackKey("tt", slewRow(50 * pico), "slew"), key);
  auto driver = row("drv:Q_N", 0, 0, 0, 0);
  driver.arc = "RESET_B-Q_N";
  driver.net = "chain_200_b";
  EXPECT_EQ(playbackKey("ss", driver, "delay"), "misses:chain_200_b/drv:Q_N/stage-playback-delay-ss-RESET_B-Q_N-rise");
  EXPECT_THROW(playbackKey("tt", slewRow(50 * pico), "skew"), std::invalid_argument);
  auto noEdge = slewRow(50 * pico);
  noEdge.edge = "";
  EXPECT_THROW(playbackKey("tt", noEdge, "slew"), std::invalid_argument);
}

TEST(StagePlaybackPending, JustPastTheLimitMustBeListed) {
  // 50 ps takes 0.25 ps; ubtau has 50 ps, so ngspice at 50.252 ps is past it
  auto past = judgePlayback({slewRow(50.252 * pico)}, {}, "tt");
  EXPECT_FALSE(past.holds());
  EXPECT_EQ(past.unlisted, std::vector<std::string>{key});

  auto listed = judgePlayback({slewRow(50.252 * pico)}, {key}, "tt");
  EXPECT_TRUE(listed.holds());
  EXPECT_EQ(listed.listed, std::vector<std::string>{key});

  auto within = judgePlayback({slewRow(50.248 * pico)}, {key}, "tt");
  EXPECT_FALSE(within.holds());
  EXPECT_EQ(within.stale, std::vector<std::string>{key});

  EXPECT_FALSE(judgePlayback({}, {key}, "tt").holds());
  EXPECT_TRUE(judgePlayback({slewRow(50.248 * pico)}, {}, "tt").holds());
}

TEST(StagePlaybackPending, HeldStatesOfOnePinShareTheirKey) {
  // two held states of one pin, one past the limit, in both orders
  for (bool pastFirst : {true, false}) {
    std::vector<PlaybackRow> rows{slewRow(50.248 * pico), slewRow(50.252 * pico)};
    if (pastFirst)
      std::swap(rows[0], rows[1]);
    auto verdict = judgePlayback(rows, {key}, "tt");
    EXPECT_TRUE(verdict.holds()) << pastFirst;
    EXPECT_EQ(verdict.listed, std::vector<std::string>{key}) << pastFirst;
    EXPECT_TRUE(verdict.stale.empty()) << pastFirst;
    EXPECT_EQ(judgePlayback(rows, {}, "tt").unlisted, std::vector<std::string>{key}) << pastFirst;
  }
}

TEST(StagePlaybackPending, ListReadsOnlyItsCornerAndNeedsTheFile) {
  std::string path = testing::TempDir() + "stage_playback_pending";
  std::ofstream(path) << "brief:sdf   not written\n"
                      << key << "   slew off\n"
                      << "misses:chain_5_c/s1:D/stage-playback-delay-ff-CLK-Q-rise   at ff\n"
                      << "misses:sg13g2_dfrbp_1/RESET_B-Q_N:rise:0:0/stage-between-slew-tt   another check\n"
                      << "misses:chain_200_b/s1:RESET_B/ceff-thevenin-slew-tt-CLK-Q-rise   another check\n";
  EXPECT_EQ(listedPlayback(path, "tt"), std::set<std::string>{key});
  EXPECT_EQ(listedPlayback(path, "ff"),
            std::set<std::string>{"misses:chain_5_c/s1:D/stage-playback-delay-ff-CLK-Q-rise"});
  EXPECT_TRUE(listedPlayback(path, "ss").empty());
  std::remove(path.c_str());
  EXPECT_THROW(listedPlayback(path, "tt"), std::runtime_error);
}

// Gate PWL

TEST(StagePlaybackGate, DenserSamplesComeCloserToTheCurve) {
  std::vector<double> times;
  for (double level : stage::waveformLevels())
    times.push_back(100 * pico + 60 * pico * level + 200 * pico * std::pow(level, 8));
  stage::GateWaveform gate(times, 1.2, 0);
  double coarse = pwlDeviation(gate, 1), fine = pwlDeviation(gate, 20);
  EXPECT_GT(coarse, 0);
  EXPECT_LT(fine, coarse / 100);
  EXPECT_THROW(pwlDeviation(gate, 0), stage::StageError);
}
