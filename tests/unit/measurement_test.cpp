#include <gtest/gtest.h>

#include <cmath>
#include <fstream>

#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/ngspice.h"

using ubtau::spice::checkSimulatorOutput;
using ubtau::spice::Measurements;
using ubtau::spice::SimulationError;

namespace {

const std::string fixtures = std::string(UBTAU_SOURCE_DIR) + "/tests/fixtures/ngspice/";

}  // namespace

TEST(Measurements, ReadsEveryValue) {
  auto values = Measurements::parseFile(fixtures + "good.out", {"t50_q_a", "tin_a", "end_q_a"}, "good.out");
  EXPECT_DOUBLE_EQ(values["t50_q_a"], 1.49363e-09);
  EXPECT_DOUBLE_EQ(values["tin_a"], 1.3125e-09);
  EXPECT_DOUBLE_EQ(values["END_Q_A"], 1.199978);
}

TEST(Measurements, FailedMeasureFailsWithItsName) {
  try {
    Measurements::parseFile(fixtures + "failed.out", {"tin_a", "end_q_b"}, "deck.sp at slew 1e-11");
    FAIL() << "a failed measure was accepted";
  } catch (const SimulationError& error) {
    std::string text = error.what();
    EXPECT_NE(text.find("end_q_b failed"), std::string::npos) << text;
    EXPECT_NE(text.find("deck.sp at slew 1e-11"), std::string::npos) << text;
  }
}

TEST(Measurements, FailedOptionalMeasureIsNotANumber) {
  auto values = Measurements::parseFile(fixtures + "failed.out", {"tin_a"}, "failed.out", {"end_q_b"});
  EXPECT_TRUE(std::isnan(values["end_q_b"]));
}

TEST(Measurements, TruncatedOutputFails) {
  EXPECT_THROW(Measurements::parseFile(fixtures + "truncated.out", {"t50_q_a", "t50_q_b"}, "truncated.out"),
               SimulationError);
  EXPECT_THROW(Measurements::parseFile(fixtures + "truncated.out", {"tin_a"}, "truncated.out", {"t50_q_b"}),
               SimulationError);
}

TEST(Measurements, MissingFileFails) {
  EXPECT_THROW(Measurements::parseFile(fixtures + "absent.out", {"tin_a"}, "absent.out"), SimulationError);
}

TEST(Measurements, GarbledNumberIsNotRead) {
  EXPECT_THROW(Measurements::parse("tin_a = 1.2e-9x\n", {"tin_a"}, "garbled"), SimulationError);
  EXPECT_THROW(Measurements::parse("tin_a =\n", {"tin_a"}, "garbled"), SimulationError);
}

TEST(Measurements, UnaskedNameIsRefused) {
  auto values = Measurements::parse("tin_a = 1e-9\n", {"tin_a"}, "here");
  EXPECT_THROW(values["t50_q_a"], SimulationError);
}

TEST(SimulatorOutput, ErrorsFail) {
  EXPECT_THROW(checkSimulatorOutput("doAnalyses: TRAN:  Timestep too small; time = 2e-08\n", "deck"),
               SimulationError);
  EXPECT_THROW(checkSimulatorOutput("Error: parameter 'p_x' not found,\n", "deck"), SimulationError);
  EXPECT_THROW(checkSimulatorOutput("run simulation(s) aborted\n", "deck"), SimulationError);
  EXPECT_NO_THROW(checkSimulatorOutput("Error: measure  dr  trig(TARG) : out of interval\n", "deck"));
  EXPECT_NO_THROW(checkSimulatorOutput("No. of Data Rows : 738\n", "deck"));
}

TEST(NgspiceSession, UndefinedParameterFailsInsteadOfWaiting) {
  auto kit = ubtau::spice::locateKitFromEnvironment();
  std::string folder = ::testing::TempDir() + "ubtau_session_test";
  ubtau::spice::NgspiceSession session(folder, kit.spiceInit, kit.name);
  std::ofstream(folder + "/bad.sp") << "* bad deck\nr1 a 0 {missing}\nv1 a 0 1\n.end\n";
  EXPECT_THROW(session.run({"source bad.sp"}), SimulationError);
}

TEST(NgspiceSession, MissingProgramFails) {
  auto kit = ubtau::spice::locateKitFromEnvironment();
  std::string folder = ::testing::TempDir() + "ubtau_session_missing";
  EXPECT_THROW(ubtau::spice::NgspiceSession(folder, kit.spiceInit, kit.name, "nokit-ngspice"), SimulationError);
}

TEST(NgspiceSession, MeasuresAnRcStep) {
  auto kit = ubtau::spice::locateKitFromEnvironment();
  std::string folder = ::testing::TempDir() + "ubtau_session_rc";
  ubtau::spice::NgspiceSession session(folder, kit.spiceInit, kit.name);
  std::ofstream(folder + "/rc.sp") << "* rc step\nv1 a 0 pwl(0 0 1p 1)\nr1 a b 1k\nc1 b 0 1p\n"
                                      ".tran 1p 5n 0 5p\n.meas tran t50 when v(b)=0.5 rise=1\n.end\n";
  auto output = session.run({"source rc.sp", "run"});
  checkSimulatorOutput(output, "rc.sp");
  auto values = Measurements::parse(output, {"t50"}, "rc.sp");
  // ln 2 RC after the step
  EXPECT_NEAR(values["t50"], 0.5e-12 + std::log(2.0) * 1e-9, 5e-12);
  EXPECT_EQ(session.transients(), 1);
}

// The program runner fails on every way a run can go wrong
TEST(RunProgram, FailsOnExitStartAndTimeOut) {
  std::string log = "/tmp/ubtau-run-program.log";
  EXPECT_NO_THROW(ubtau::spice::runProgram({"sh", "-c", "echo $UBTAU_VALUE", "sh"}, log, {{"UBTAU_VALUE", "seen"}}));
  std::ifstream written(log);
  std::string line;
  std::getline(written, line);
  EXPECT_EQ(line, "seen");

  EXPECT_THROW(ubtau::spice::runProgram({"false"}, log), SimulationError);
  EXPECT_THROW(ubtau::spice::runProgram({"/tmp/nokit/missing-program"}, log), SimulationError);
  try {
    ubtau::spice::runProgram({"sleep", "5"}, log, {}, 1);
    FAIL() << "a run past its time-out passed";
  } catch (const SimulationError& error) {
    EXPECT_NE(std::string(error.what()).find("timed out"), std::string::npos) << error.what();
  }
}

// A busy child's own CPU time and memory, not the waiting parent's
TEST(RunProgram, ReturnsTheChildsUsage) {
  std::string log = "/tmp/ubtau-run-program-usage.log";
  auto idle = ubtau::spice::runProgram({"sleep", "0.3"}, log);
  EXPECT_LT(idle.cpuSeconds, 0.1);
  auto busy = ubtau::spice::runProgram({"sh", "-c", "i=0; while [ $i -lt 100000 ]; do i=$((i+1)); done"}, log);
  EXPECT_GT(busy.cpuSeconds, 0.1);
  EXPECT_GT(busy.peakKilobytes, 0);
}
