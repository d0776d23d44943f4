#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>

#include "replay.h"

using namespace ubtau::stagebench;

namespace {

ReplayRow row(double rawDelay, double rebuiltDelay, double rawSlew, double rebuiltSlew) {
  ReplayRow result;
  result.arc = "CLK-Q rise";
  result.rawDelay = rawDelay;
  result.rebuiltDelay = rebuiltDelay;
  result.rawSlew = rawSlew;
  result.rebuiltSlew = rebuiltSlew;
  return result;
}

}  // namespace

TEST(StageReplay, JustPastTheLimitFails) {
  EXPECT_TRUE(row(100e-12, 100.499e-12, 50e-12, 50e-12).holds(0.005));
  EXPECT_FALSE(row(100e-12, 100.501e-12, 50e-12, 50e-12).holds(0.005));
  EXPECT_FALSE(row(100e-12, 100e-12, 50e-12, 49.749e-12).holds(0.005));
  EXPECT_NEAR(row(100e-12, 99e-12, 50e-12, 50e-12).delayError(), 0.01, 1e-12);
}

TEST(StageReplay, WorstInBothOrders) {
  ReplayRow delayMiss = row(100e-12, 100.3e-12, 50e-12, 50e-12);
  ReplayRow slewMiss = row(100e-12, 100e-12, 50e-12, 50.2e-12);
  for (bool delayFirst : {true, false}) {
    std::vector<ReplayRow> rows{delayFirst ? delayMiss : slewMiss, delayFirst ? slewMiss : delayMiss};
    auto worst = worstReplay(rows);
    EXPECT_EQ(worst.figure, "slew");
    EXPECT_EQ(worst.row, delayFirst ? 1u : 0u);
    EXPECT_NEAR(worst.error, 0.004, 1e-12);
  }
  EXPECT_THROW(worstReplay({}), std::invalid_argument);
}

TEST(StageReplay, MissingFiguresFail) {
  EXPECT_THROW(relativeError(1e-12, 0), std::invalid_argument);
  EXPECT_THROW(relativeError(NAN, 1e-12), std::invalid_argument);
  EXPECT_THROW(relativeError(1e-12, -1e-12), std::invalid_argument);
  EXPECT_THROW(worstReplay({row(100e-12, NAN, 50e-12, 50e-12)}), std::invalid_argument);
}

TEST(StageReplay, PwlLinesShiftAndRefuse) {
  EXPECT_EQ(pwlLines({{-10e-12, 1.2}, {5e-12, 0.6}}, 20e-12), "+ 1e-11 1.2\n+ 2.5e-11 0.6");
  EXPECT_THROW(pwlLines({{-30e-12, 1.2}, {5e-12, 0.6}}, 20e-12), std::invalid_argument);
  EXPECT_THROW(pwlLines({{5e-12, 1.2}, {5e-12, 0.6}}, 20e-12), std::invalid_argument);
  EXPECT_THROW(pwlLines({{5e-12, NAN}}, 20e-12), std::invalid_argument);
  EXPECT_THROW(pwlLines({}, 20e-12), std::invalid_argument);
}

namespace {

ReplayRow betweenRow(double slewError) {
  ReplayRow result = row(100e-12, 100e-12, 50e-12, 50e-12 * (1 + slewError));
  result.arc = "RESET_B-Q_N rise";
  return result;
}

const char* key = "misses:sg13g2_dfrbp_1/RESET_B-Q_N:rise:0:0/stage-between-slew-tt";

}  // namespace

TEST(StageBetween, KeyNamesArcEdgeCellFigureAndCorner) {
  EXPECT_EQ(betweenKey("sg13g2_dfrbp_1", "tt", betweenRow(0), "slew"), key);
  ReplayRow noEdge = betweenRow(0);
  noEdge.arc = "RESET_B-Q_N";
  EXPECT_THROW(betweenKey("sg13g2_dfrbp_1", "tt", noEdge, "slew"), std::invalid_argument);
}

TEST(StageBetween, JustPastTheLimitMustBeListed) {
  auto past = judgeBetween({betweenRow(0.01501)}, 0.015, {}, "sg13g2_dfrbp_1", "tt");
  EXPECT_FALSE(past.holds());
  EXPECT_EQ(past.unlisted, std::vector<std::string>{key});

  auto listed = judgeBetween({betweenRow(0.01501)}, 0.015, {key}, "sg13g2_dfrbp_1", "tt");
  EXPECT_TRUE(listed.holds());
  EXPECT_EQ(listed.listed, std::vector<std::string>{key});

  auto within = judgeBetween({betweenRow(0.01499)}, 0.015, {key}, "sg13g2_dfrbp_1", "tt");
  EXPECT_FALSE(within.holds());
  EXPECT_EQ(within.stale, std::vector<std::string>{key});

  auto notRun = judgeBetween({}, 0.015, {key}, "sg13g2_dfrbp_1", "tt");
  EXPECT_FALSE(notRun.holds());
}

// The held states of one arc share a key: one state past the limit makes the
// key past, whichever row comes first
TEST(StageBetween, AKeyOfSeveralHeldStatesIsPastWhenOneIs) {
  ReplayRow past = betweenRow(0.01501), within = betweenRow(0.01499);
  past.sideState = "CLK=0,D=0";
  within.sideState = "CLK=1,D=0";
  for (bool pastFirst : {true, false}) {
    std::vector<ReplayRow> rows{pastFirst ? past : within, pastFirst ? within : past};
    auto listed = judgeBetween(rows, 0.015, {key}, "sg13g2_dfrbp_1", "tt");
    EXPECT_TRUE(listed.holds()) << pastFirst;
    EXPECT_EQ(listed.listed, std::vector<std::string>{key}) << pastFirst;
    EXPECT_TRUE(listed.stale.empty()) << pastFirst;

    auto unlisted = judgeBetween(rows, 0.015, {}, "sg13g2_dfrbp_1", "tt");
    EXPECT_FALSE(unlisted.holds()) << pastFirst;
    EXPECT_EQ(unlisted.unlisted, std::vector<std::string>{key}) << pastFirst;
  }

  auto bothWithin = judgeBetween({within, within}, 0.015, {key}, "sg13g2_dfrbp_1", "tt");
  EXPECT_EQ(bothWithin.stale, std::vector<std::string>{key});
}

TEST(StageBetween, ListReadsOnlyItsCellAndCornerAndNeedsTheFile) {
  std::string path = testing::TempDir() + "stage_between_pending";
  std::ofstream(path) << "brief:sdf   not written\n"
                      << key << "   slew 18% off\n"
                      << "misses:sg13g2_dfrbp_1/RESET_B-Q:fall:0:0/stage-between-slew-ff   at ff\n"
                      << "misses:chain_5_a/drv:Q/opensta-read-pi-fall   another check\n";
  EXPECT_EQ(listedBetween(path, "sg13g2_dfrbp_1", "tt"), std::set<std::string>{key});
  EXPECT_EQ(listedBetween(path, "sg13g2_dfrbp_1", "ff").size(), 1u);
  std::remove(path.c_str());
  EXPECT_THROW(listedBetween(path, "sg13g2_dfrbp_1", "tt"), std::runtime_error);
}

// A grid point has its own kind of key, so a listed middle of a grid cell
// never covers a grid point past the 0.5% limit, nor the other way round
TEST(StagePoint, GridPointKeysAreTheirOwn) {
  const std::string pointKey = "misses:sg13g2_dfrbp_1/RESET_B-Q_N:rise:0:0/stage-point-slew-tt";
  EXPECT_EQ(betweenKey("sg13g2_dfrbp_1", "tt", betweenRow(0), "slew", "point"), pointKey);
  EXPECT_THROW(betweenKey("sg13g2_dfrbp_1", "tt", betweenRow(0), "slew", "centre"), std::invalid_argument);

  auto listed = judgeBetween({betweenRow(0.00501)}, 0.005, {pointKey}, "sg13g2_dfrbp_1", "tt", "point");
  EXPECT_TRUE(listed.holds());
  EXPECT_EQ(listed.listed, std::vector<std::string>{pointKey});

  auto wrongKind = judgeBetween({betweenRow(0.00501)}, 0.005, {key}, "sg13g2_dfrbp_1", "tt", "point");
  EXPECT_FALSE(wrongKind.holds());
  EXPECT_EQ(wrongKind.unlisted, std::vector<std::string>{pointKey});

  auto within = judgeBetween({betweenRow(0.00499)}, 0.005, {}, "sg13g2_dfrbp_1", "tt", "point");
  EXPECT_TRUE(within.holds());
}

TEST(StagePoint, ListedKeysAreReadByKind) {
  auto path = ::testing::TempDir() + "ubtau_stage_point_pending";
  std::ofstream(path) << "misses:sg13g2_dfrbp_2/CLK-Q_N:fall:0:0/stage-point-slew-tt   0.749% past 0.5%\n"
                         "misses:sg13g2_dfrbp_2/CLK-Q:rise:0:0/stage-between-slew-tt   2.216% past 1.5%\n";
  EXPECT_EQ(listedBetween(path, "sg13g2_dfrbp_2", "tt", "point"),
            std::set<std::string>{"misses:sg13g2_dfrbp_2/CLK-Q_N:fall:0:0/stage-point-slew-tt"});
  EXPECT_EQ(listedBetween(path, "sg13g2_dfrbp_2", "tt", "between"),
            std::set<std::string>{"misses:sg13g2_dfrbp_2/CLK-Q:rise:0:0/stage-between-slew-tt"});
  EXPECT_TRUE(listedBetween(path, "sg13g2_dfrbp_2", "ss", "point").empty());
  std::remove(path.c_str());
}
