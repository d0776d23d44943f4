// Tests of the output stage's lookups, gate waveforms and stage file
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <unistd.h>

#include "stage/stage_model.h"

#include "marked_line.h"

using namespace ubtau::stage;

namespace {

// Bilinear through f00 at (x0, y0), f01 at (x0, y1), f10 at (x1, y0) and f11 at (x1, y1)
double bilinear(double x, double y, double x0, double x1, double y0, double y1, double f00, double f01, double f10,
                double f11) {
  double u = (x - x0) / (x1 - x0), v = (y - y0) / (y1 - y0);
  return (1 - u) * (1 - v) * f00 + (1 - u) * v * f01 + u * (1 - v) * f10 + u * v * f11;
}

void expectRefusal(const std::function<void()>& call, const std::vector<std::string>& words) {
  try {
    call();
    ADD_FAILURE() << "no refusal";
  } catch (const StageError& error) {
    std::string message = error.what();
    for (const std::string& word : words)
      EXPECT_NE(message.find(word), std::string::npos) << message;
  }
}

// Rows are not linear along the pin, so the table is no single bilinear patch
VoltageTable sampleTable() {
  VoltageTable table;
  table.what = "Q current";
  table.gateVoltages = {-0.15, 0.5, 1.35};
  table.pinVoltages = {-0.15, 0.4, 1.35};
  table.values = {300, 120, -5,  //
                  140, 20,  -90,  //
                  3,   -160, -410};
  return table;
}

// A different curve at every grid point, ascending in the level
std::vector<double> sampleTimes(size_t i, size_t j) {
  std::vector<double> times;
  for (double level : waveformLevels())
    times.push_back((8 + 5.0 * i + 3.0 * j + 1.5 * i * j + (40 + 9.0 * i + 6.0 * j * j) * level * level) * 1e-12);
  return times;
}

// The swing's ends differ at every grid point too
double sampleStart(size_t i, size_t j) { return 0.001 * i + 0.002 * j; }
double sampleEnd(size_t i, size_t j) { return 1.2 - 0.0005 * i - 0.0015 * j * j; }

ArcWaveforms sampleArc() {
  ArcWaveforms arc{"CLK", "Q", "rising_edge", "fall", "D=1>D=0", {10e-12, 40e-12, 200e-12}, {1e-15, 5e-15, 20e-15},
                   {}};
  for (size_t i = 0; i < 3; ++i)
    for (size_t j = 0; j < 3; ++j)
      arc.points.push_back({"D=1>D=0", sampleStart(i, j), sampleEnd(i, j), sampleTimes(i, j)});
  return arc;
}

}  // namespace

// Voltage tables

TEST(VoltageTable, BilinearInEveryInterval) {
  VoltageTable table = sampleTable();
  EXPECT_NEAR(table.at(0.1, 0.0), bilinear(0.1, 0.0, -0.15, 0.5, -0.15, 0.4, 300, 120, 140, 20), 1e-9);
  EXPECT_NEAR(table.at(0.1, 1.1), bilinear(0.1, 1.1, -0.15, 0.5, 0.4, 1.35, 120, -5, 20, -90), 1e-9);
  EXPECT_NEAR(table.at(1.0, 0.0), bilinear(1.0, 0.0, 0.5, 1.35, -0.15, 0.4, 140, 20, 3, -160), 1e-9);
  EXPECT_NEAR(table.at(1.0, 1.1), bilinear(1.0, 1.1, 0.5, 1.35, 0.4, 1.35, 20, -90, -160, -410), 1e-9);
  EXPECT_NEAR(table.at(-0.15, -0.15), 300, 1e-12);
  EXPECT_NEAR(table.at(0.5, 0.4), 20, 1e-12);
  EXPECT_NEAR(table.at(1.35, 1.35), -410, 1e-12);
}

TEST(VoltageTable, RefusesJustPastEachEnd) {
  VoltageTable table = sampleTable();
  expectRefusal([&] { table.at(-0.15 - 1e-9, 0.0); }, {"Q current", "gate voltage -0.150000001"});
  expectRefusal([&] { table.at(1.35 + 1e-9, 0.0); }, {"Q current", "gate voltage 1.350000001"});
  expectRefusal([&] { table.at(0.0, -0.15 - 1e-9); }, {"Q current", "pin voltage -0.150000001"});
  expectRefusal([&] { table.at(0.0, 1.35 + 1e-9); }, {"Q current", "pin voltage 1.350000001"});
  EXPECT_NEAR(table.at(1.35 + 1e-13, 1.35), -410, 1e-9);
}

TEST(VoltageTable, ConstantAndWrongSize) {
  VoltageTable constant{"Q pin capacitance", {}, {}, {0.45e-15}};
  EXPECT_EQ(constant.at(-7, 42), 0.45e-15);
  EXPECT_EQ(constant.pinSlope(-7, 42), 0);

  VoltageTable table = sampleTable();
  table.values.pop_back();
  expectRefusal([&] { table.at(0, 0); }, {"Q current", "9 values, not 8"});
}

TEST(VoltageTable, PinSlopeTakesTheIntervalAbove) {
  VoltageTable table = sampleTable();
  double share = (0.1 + 0.15) / 0.65;
  double lower = ((1 - share) * (120 - 300) + share * (20 - 140)) / 0.55;
  double upper = ((1 - share) * (-5 - 120) + share * (-90 - 20)) / 0.95;
  EXPECT_NEAR(table.pinSlope(0.1, 0.0), lower, 1e-9);
  EXPECT_NEAR(table.pinSlope(0.1, 0.4), upper, 1e-9);
  EXPECT_NEAR(table.pinSlope(0.1, 1.35), upper, 1e-9);
}

// Waveform lookup

TEST(ArcWaveforms, EachLevelBilinearOverTheGrid) {
  ArcWaveforms arc = sampleArc();
  struct Case {
    double slew, load;
    size_t i, j;
  };
  for (Case c : {Case{25e-12, 3e-15, 0, 0}, Case{100e-12, 10e-15, 1, 1}}) {
    GateWaveform waveform = arc.at(c.slew, c.load);
    EXPECT_TRUE(waveform.rises());
    auto corners = waveform.corners();
    ASSERT_EQ(corners.size(), 28u);
    std::vector<double> t00 = sampleTimes(c.i, c.j), t01 = sampleTimes(c.i, c.j + 1);
    std::vector<double> t10 = sampleTimes(c.i + 1, c.j), t11 = sampleTimes(c.i + 1, c.j + 1);
    auto hand = [&](double v00, double v01, double v10, double v11) {
      return bilinear(c.slew, c.load, arc.slews[c.i], arc.slews[c.i + 1], arc.loads[c.j], arc.loads[c.j + 1], v00,
                      v01, v10, v11);
    };
    double start = hand(sampleStart(c.i, c.j), sampleStart(c.i, c.j + 1), sampleStart(c.i + 1, c.j),
                        sampleStart(c.i + 1, c.j + 1));
    double end = hand(sampleEnd(c.i, c.j), sampleEnd(c.i, c.j + 1), sampleEnd(c.i + 1, c.j),
                      sampleEnd(c.i + 1, c.j + 1));
    EXPECT_NEAR(corners.front().second, start, 1e-12);
    for (size_t k = 0; k < 27; ++k) {
      EXPECT_NEAR(corners[k + 1].first, hand(t00[k], t01[k], t10[k], t11[k]), 1e-21) << "level " << k;
      EXPECT_NEAR(corners[k + 1].second, start + waveformLevels()[k] * (end - start), 1e-12) << "level " << k;
    }
  }
}

TEST(ArcWaveforms, RefusesOutsideTheGrid) {
  ArcWaveforms arc = sampleArc();
  expectRefusal([&] { arc.at(5e-12, 3e-15); }, {"CLK-Q fall", "slew 5e-12"});
  expectRefusal([&] { arc.at(300e-12, 3e-15); }, {"CLK-Q fall", "slew 3e-10"});
  expectRefusal([&] { arc.at(25e-12, 0.5e-15); }, {"CLK-Q fall", "load 5e-16"});
  expectRefusal([&] { arc.at(25e-12, 25e-15); }, {"CLK-Q fall", "load 2.5e-14"});
  expectRefusal([&] { arc.point(3, 0); }, {"CLK-Q fall", "no point (3, 0)"});
  EXPECT_EQ(arc.point(2, 1).times, sampleTimes(2, 1));
}

// A grid describes one side state, so a point of another state anywhere in it
// is refused, even away from the cell asked for
TEST(ArcWaveforms, RefusesAPointOfAnotherState) {
  ArcWaveforms arc = sampleArc();
  arc.points[2 * 3 + 2].sideState = "D=0>D=0";
  expectRefusal([&] { arc.at(25e-12, 3e-15); }, {"CLK-Q fall in D=1>D=0", "point (2, 2)", "D=0>D=0"});

  arc = sampleArc();
  arc.sideState.clear();
  expectRefusal([&] { arc.at(25e-12, 3e-15); }, {"CLK-Q fall", "names no side state"});
}

// Gate waveform

TEST(GateWaveform, Rising) {
  std::vector<double> times = sampleTimes(1, 2);
  const std::vector<double>& levels = waveformLevels();
  GateWaveform waveform(times, 0, 1.2);
  for (size_t k = 0; k < levels.size(); ++k)
    EXPECT_NEAR(waveform.voltage(times[k]), levels[k] * 1.2, 1e-12) << "level " << k;

  double start = times[0] - (times[1] - times[0]);
  EXPECT_NEAR(waveform.corners().front().first, start, 1e-24);
  EXPECT_EQ(waveform.corners().front().second, 0);
  EXPECT_EQ(waveform.voltage(start - 1e-9), 0);
  EXPECT_EQ(waveform.slope(start - 1e-9), 0);
  EXPECT_NEAR(waveform.voltage(times.back() + 1e-9), 0.9999 * 1.2, 1e-12);
  EXPECT_EQ(waveform.slope(times.back() + 1e-9), 0);

  // between knots the curve never turns back nor leaves the knots' levels,
  // and its slope agrees with its own differences
  auto samples = waveform.samples(50);
  ASSERT_EQ(samples.size(), 27u * 50 + 1);
  for (size_t k = 1; k < samples.size(); ++k) {
    EXPECT_GE(samples[k].second, samples[k - 1].second) << k;
    EXPECT_LE(samples[k].second, 0.9999 * 1.2 + 1e-15) << k;
  }
  double middle = (times[8] + times[9]) / 2, step = 1e-18;
  double difference = (waveform.voltage(middle + step) - waveform.voltage(middle - step)) / (2 * step);
  EXPECT_NEAR(waveform.slope(middle), difference, 1e-4 * std::fabs(difference));
}

// Crossing times in proportion to the levels are a straight line, which the
// spline keeps, so any time off the knots is a hand value
TEST(GateWaveform, StraightCrossingsStayStraight) {
  std::vector<double> times;
  for (double level : waveformLevels())
    times.push_back(100e-12 * level + 20e-12);
  GateWaveform waveform(times, 1.2, 0.1);
  EXPECT_NEAR(waveform.corners().front().first, 20e-12, 1e-24);
  for (double time : {21e-12, 47.3e-12, 99.5e-12, 119.97e-12})
    EXPECT_NEAR(waveform.voltage(time), 1.2 - 1.1 * (time - 20e-12) / 100e-12, 1e-12) << time;
  EXPECT_NEAR(waveform.slope(63e-12), -1.1 / 100e-12, 1e-3);
  EXPECT_FALSE(waveform.rises());
}

// A long flat tail after a fast edge would overshoot the last level with a
// plain spline
TEST(GateWaveform, FastEdgeSlowTailNeverOvershoots) {
  std::vector<double> times;
  for (double level : waveformLevels())
    times.push_back(level < 0.96 ? 10e-12 * level : 10e-12 + 3e-9 * (level - 0.96));
  GateWaveform waveform(times, 0, 1.2);
  double last = 0;
  for (const auto& [time, volts] : waveform.samples(200)) {
    EXPECT_GE(volts, last - 1e-15) << time;
    EXPECT_LE(volts, 0.9999 * 1.2 + 1e-15) << time;
    last = volts;
  }
}

TEST(GateWaveform, Falling) {
  std::vector<double> times = sampleTimes(2, 0);
  const std::vector<double>& levels = waveformLevels();
  GateWaveform waveform(times, 1.2, 0);
  EXPECT_FALSE(waveform.rises());
  for (size_t k = 0; k < levels.size(); ++k)
    EXPECT_NEAR(waveform.voltage(times[k]), (1 - levels[k]) * 1.2, 1e-12) << "level " << k;

  double start = times[0] - (times[1] - times[0]);
  EXPECT_NEAR(waveform.corners().front().first, start, 1e-24);
  EXPECT_NEAR(waveform.voltage(start), 1.2, 1e-12);
  EXPECT_EQ(waveform.voltage(start - 1e-9), 1.2);
  EXPECT_NEAR(waveform.voltage(times.back() + 1e-9), 0.0001 * 1.2, 1e-12);
}

TEST(GateWaveform, RefusesMissingOrUnorderedCrossings) {
  std::vector<double> times = sampleTimes(0, 0);
  std::vector<double> short_ = times, missing = times, swapped = times, equal = times;
  short_.pop_back();
  missing[12] = NAN;
  std::swap(swapped[20], swapped[21]);
  equal[5] = equal[4];
  expectRefusal([&] { GateWaveform(short_, 0, 1.2); }, {"27 crossing times, not 26"});
  expectRefusal([&] { GateWaveform(missing, 0, 1.2); }, {"65 %", "no finite time"});
  expectRefusal([&] { GateWaveform(swapped, 1.2, 0); }, {"98 %", "not after"});
  expectRefusal([&] { GateWaveform(equal, 1.2, 0); }, {"30 %", "not after"});
  expectRefusal([&] { GateWaveform(times, 0.6, 0.6); }, {"needs a swing"});
}

TEST(GateWaveform, LevelsKeepTheTailAndNoFullSwing) {
  const std::vector<double>& levels = waveformLevels();
  ASSERT_EQ(levels.size(), 27u);
  for (size_t k = 0; k < 19; ++k)
    EXPECT_NEAR(levels[k], 0.05 * (k + 1), 1e-15);
  std::vector<double> tail(levels.begin() + 19, levels.end());
  EXPECT_EQ(tail, (std::vector<double>{0.97, 0.98, 0.99, 0.995, 0.998, 0.999, 0.9995, 0.9999}));
  for (size_t k = 1; k < levels.size(); ++k)
    EXPECT_LT(levels[k - 1], levels[k]);
  EXPECT_LT(levels.back(), 1.0);
}

// Stage file

namespace {

const std::string cell = "sg13g2_dfrbp_1";

// Copies of the tree may run these tests at the same time, so the path carries the process
std::string testPath() {
  const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
  return ::testing::TempDir() + "stage_" + std::to_string(::getpid()) + "_" + test->test_suite_name() + "_" +
         test->name() + ".stage";
}

std::string writeText(const std::string& text) {
  std::string path = testPath();
  std::ofstream out(path);
  out << text;
  out.close();
  EXPECT_TRUE(out.good()) << path;
  return path;
}

// 27 ascending times in ps
std::string timeList(double first, double step) {
  std::string text;
  for (int k = 0; k < 27; ++k) {
    char number[32];
    std::snprintf(number, sizeof number, "%.6g", first + k * step);
    text += (k ? " " : "") + std::string(number);
  }
  return text;
}

std::string sampleText() {
  return std::string(R"(# Generated by "ubtau characterize" from ngspice runs; do not edit.
stage_file 2
cell sg13g2_dfrbp_1
corner tt
supply 1.2
temperature 25
netlist sg13g2_stdcell.spice
unit time ps
unit voltage V
unit current uA
unit capacitance fF
number_format %.7g
levels 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 97 98 99 99.5 99.8 99.9 99.95 99.99
outputs 1

output Q
gate net1
device nmos XN16 Q net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
device pmos XP16 Q net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
grid_error 0.0024467
table current 3 3
gate_voltages -0.15 0.5 1.35
pin_voltages -0.15 0.4 1.35
row 300 120 -5
row 140 20 -90
row 3 -160 -410
table drain_capacitance constant 0.4521
table gate_drain_capacitance 2 2
gate_voltages -0.15 1.35
pin_voltages -0.15 1.35
row 0.21 0.18
row 0.17 0.26
end_output

arcs 1

arc CLK Q rising_edge rise D=0>D=1
slews 10 200
loads 1 20
)") + "point 0 0 D=0>D=1 1.2 0.0001 " +
         timeList(20, 2) + "\npoint 0 1 D=0>D=1 1.2 0.0002 " + timeList(35, 3) + "\npoint 1 0 D=0>D=1 1.1999 0 " +
         timeList(60, 4) + "\npoint 1 1 D=0>D=1 1.2 0 " + timeList(90, 6) + "\nend_arc\n";
}

// The text with the line starting FROM started TO instead, and marked
std::string edited(std::string text, const std::string& from, const std::string& to) {
  size_t start = text.find(from);
  EXPECT_NE(start, std::string::npos) << from;
  if (start == std::string::npos)
    return text;
  text.insert(text.find('\n', start), " // refused");
  return text.replace(start, from.size(), to);
}

void expectRefused(const std::string& text, const std::string& words, const std::string& askedCell = cell,
                   const std::string& askedCorner = "tt") {
  int marked = ubtau::samples::markedLine(text);
  ASSERT_GT(marked, 0) << "no line marked in the text";
  std::string clean = text;
  clean.erase(clean.find(" // refused"), std::string(" // refused").size());
  std::string path = writeText(clean);

  try {
    readStageFile(path, askedCell, askedCorner);
    ADD_FAILURE() << "read the file";
  } catch (const StageError& error) {
    std::string message = error.what();
    EXPECT_EQ(message.rfind(path + ":" + std::to_string(marked) + ": ", 0), 0u) << message;
    EXPECT_NE(message.find(words), std::string::npos) << message;
  }
  std::remove(path.c_str());
}

// Values of any digits, so the file's seven are put to the test
StageFile sampleFile() {
  StageFile file;
  file.cell = cell;
  file.corner = "tt";
  file.vdd = 1.2;
  file.temperature = 25;
  file.netlist = "sg13g2_stdcell.spice";

  StageModel model;
  model.stage = {cell, "Q", "net1",
                 {"XN16", "Q", "net1", "VSS", "VSS", "sg13_lv_nmos", "w=740.00n l=130.00n ng=1"},
                 {"XP16", "Q", "net1", "VDD", "VDD", "sg13_lv_pmos", "w=1.12u l=130.00n ng=1"}};
  model.current = sampleTable();
  for (double& value : model.current.values)
    value *= 1e-6 / 3;
  model.gridError = 0.0073 / 3;
  model.drainCapacitance = {"Q pin capacitance", {}, {}, {0.4521e-15 / 3}};
  model.gateDrainCapacitance = {"Q gate to pin capacitance", {-0.15, 1.35}, {-0.15, 1.35},
                                {0.21e-15 / 3, 0.18e-15 / 7, 0.17e-15 / 9, 0.26e-15 / 11}};
  file.outputs = {model};

  ArcWaveforms arc{"CLK", "Q", "rising_edge", "rise", "D=0>D=1", {10e-12 / 3, 200e-12 / 7}, {1e-15 / 3, 20e-15 / 7},
                   {}};
  for (size_t i = 0; i < 2; ++i)
    for (size_t j = 0; j < 2; ++j)
      arc.points.push_back({"D=0>D=1", 1.2 - sampleStart(i, j), sampleStart(j, i) + 0.0001 / 3, sampleTimes(i, j)});
  file.arcs = {arc};

  // a clear with two held states, each its own grid of other values
  for (const char* state : {"CLK=0,D=0", "CLK=1,D=0"}) {
    size_t shift = state[4] == '1' ? 1 : 0;
    ArcWaveforms clear{"RESET_B", "Q", "clear", "fall", state, {10e-12 / 3, 200e-12 / 7}, {1e-15 / 3, 20e-15 / 7},
                       {}};
    for (size_t i = 0; i < 2; ++i)
      for (size_t j = 0; j < 2; ++j)
        clear.points.push_back(
            {state, sampleStart(i + shift, j), 1.2 - sampleStart(j, i + shift), sampleTimes(i + shift, j + 1)});
    file.arcs.push_back(clear);
  }
  return file;
}

void expectClose(const std::vector<double>& read, const std::vector<double>& written) {
  ASSERT_EQ(read.size(), written.size());
  for (size_t k = 0; k < read.size(); ++k)
    EXPECT_NEAR(read[k], written[k], 1e-6 * std::fabs(written[k])) << "value " << k;
}

void expectSameTable(const VoltageTable& read, const VoltageTable& written) {
  EXPECT_EQ(read.what, written.what);
  expectClose(read.gateVoltages, written.gateVoltages);
  expectClose(read.pinVoltages, written.pinVoltages);
  expectClose(read.values, written.values);
}

void expectSameDevice(const Device& read, const Device& written) {
  EXPECT_EQ(read.name, written.name);
  EXPECT_EQ(read.drain, written.drain);
  EXPECT_EQ(read.gate, written.gate);
  EXPECT_EQ(read.source, written.source);
  EXPECT_EQ(read.bulk, written.bulk);
  EXPECT_EQ(read.model, written.model);
  EXPECT_EQ(read.parameters, written.parameters);
}

}  // namespace

TEST(StageFile, RoundTrip) {
  StageFile written = sampleFile();
  std::string path = testPath();
  writeStageFile(path, written, "ubtau characterize --cell sg13g2_dfrbp_1 --corner tt");
  StageFile read = readStageFile(path, cell, "tt");
  std::remove(path.c_str());

  EXPECT_EQ(read.cell, written.cell);
  EXPECT_EQ(read.corner, written.corner);
  expectClose({read.vdd, read.temperature}, {written.vdd, written.temperature});
  EXPECT_EQ(read.netlist, written.netlist);

  ASSERT_EQ(read.outputs.size(), 1u);
  const StageModel& model = read.outputs[0];
  const StageModel& original = written.outputs[0];
  EXPECT_EQ(model.stage.cell, cell);
  EXPECT_EQ(model.stage.pin, "Q");
  EXPECT_EQ(model.stage.gate, "net1");
  expectSameDevice(model.stage.nmos, original.stage.nmos);
  expectSameDevice(model.stage.pmos, original.stage.pmos);
  expectClose({model.gridError}, {original.gridError});
  expectSameTable(model.current, original.current);
  expectSameTable(model.drainCapacitance, original.drainCapacitance);
  expectSameTable(model.gateDrainCapacitance, original.gateDrainCapacitance);

  ASSERT_EQ(read.arcs.size(), 3u);
  for (size_t a = 0; a < 3; ++a) {
    const ArcWaveforms& arc = read.arcs[a];
    const ArcWaveforms& original = written.arcs[a];
    EXPECT_EQ(arc.relatedPin, original.relatedPin);
    EXPECT_EQ(arc.pin, original.pin);
    EXPECT_EQ(arc.timingType, original.timingType);
    EXPECT_EQ(arc.edge, original.edge);
    EXPECT_EQ(arc.sideState, original.sideState);
    expectClose(arc.slews, original.slews);
    expectClose(arc.loads, original.loads);
    ASSERT_EQ(arc.points.size(), 4u);
    for (size_t k = 0; k < 4; ++k) {
      EXPECT_EQ(arc.points[k].sideState, original.sideState);
      expectClose(arc.points[k].times, original.points[k].times);
      expectClose({arc.points[k].start, arc.points[k].end}, {original.points[k].start, original.points[k].end});
    }
  }

  auto held = read.heldStates("RESET_B", "Q", "fall");
  ASSERT_EQ(held.size(), 2u);
  EXPECT_EQ(held[0], &read.arcs[1]);
  EXPECT_EQ(held[1], &read.arcs[2]);
  EXPECT_EQ(&read.arc("RESET_B", "Q", "fall", "CLK=1,D=0"), &read.arcs[2]);
  EXPECT_EQ(&read.arc("CLK", "Q", "rise", "D=0>D=1"), &read.arcs[0]);
  EXPECT_EQ(read.heldStates("CLK", "Q", "rise").size(), 1u);
}

TEST(StageFile, LookupRefusesAnUnknownArcOrAStateNotHeld) {
  StageFile file = sampleFile();
  expectRefusal([&] { file.heldStates("RESET_B", "Q", "rise"); }, {"no gate waveforms", "RESET_B-Q rise"});
  expectRefusal([&] { file.heldStates("SET_B", "Q", "fall"); }, {"no gate waveforms", "SET_B-Q fall"});
  expectRefusal([&] { file.arc("RESET_B", "Q", "fall", "CLK=0,D=1"); },
                {"RESET_B-Q fall does not hold side state CLK=0,D=1", "it holds CLK=0,D=0, CLK=1,D=0"});
  expectRefusal([&] { file.arc("CLK", "Q_N", "rise", "D=0>D=1"); }, {"no gate waveforms", "CLK-Q_N rise"});
}

TEST(StageFile, WriterRefusesARepeatedStateOrAPointOfAnother) {
  std::ostringstream out;
  StageFile repeated = sampleFile();
  repeated.arcs.push_back(repeated.arcs[2]);
  expectRefusal([&] { writeStageFile(out, repeated, "ubtau characterize"); },
                {"RESET_B-Q fall in CLK=1,D=0 twice"});

  StageFile mixed = sampleFile();
  mixed.arcs[1].points[3].sideState = "CLK=1,D=0";
  expectRefusal([&] { writeStageFile(out, mixed, "ubtau characterize"); },
                {"RESET_B-Q fall in CLK=0,D=0", "point 1 1 is in side state CLK=1,D=0"});

  StageFile unnamed = sampleFile();
  unnamed.arcs[0].sideState.clear();
  expectRefusal([&] { writeStageFile(out, unnamed, "ubtau characterize"); }, {"a side state"});
}

TEST(StageFile, ReadsTheSampleInSI) {
  std::string path = writeText(sampleText());
  StageFile file = readStageFile(path, cell, "tt");
  std::remove(path.c_str());
  EXPECT_EQ(file.vdd, 1.2);
  const StageModel& model = file.output("Q");
  EXPECT_EQ(model.stage.pmos.name, "XP16");
  EXPECT_EQ(model.stage.pmos.parameters, "w=1.12u l=130.00n ng=1");
  EXPECT_NEAR(model.current.at(1.35, 1.35), -410e-6, 1e-15);
  EXPECT_NEAR(model.drainCapacitance.at(0, 0), 0.4521e-15, 1e-24);
  EXPECT_NEAR(model.gateDrainCapacitance.at(1.35, -0.15), 0.17e-15, 1e-24);
  const ArcWaveforms& arc = file.arc("CLK", "Q", "rise", "D=0>D=1");
  EXPECT_NEAR(arc.loads[1], 20e-15, 1e-24);
  EXPECT_NEAR(arc.point(1, 0).times[26], 164e-12, 1e-21);
  EXPECT_EQ(arc.point(1, 0).sideState, "D=0>D=1");
}

// The coupling can exceed the pin's total where both devices conduct, so
// the pin to ground part may be below zero while the total is not
TEST(StageFile, ReadsAPinPartBelowZero) {
  std::string text = sampleText();
  std::string from = "table drain_capacitance constant 0.4521";
  text.replace(text.find(from), from.size(), "table drain_capacitance constant -0.1699");
  std::string path = writeText(text);
  StageFile file = readStageFile(path, cell, "tt");
  std::remove(path.c_str());
  const StageModel& model = file.output("Q");
  EXPECT_NEAR(model.drainCapacitance.at(0.3, 0.3), -0.1699e-15, 1e-24);
  EXPECT_NEAR(model.drainCapacitance.at(1.35, -0.15) + model.gateDrainCapacitance.at(1.35, -0.15), 0.0001e-15,
              1e-24);
}

TEST(StageFile, RefusesAMissingFile) {
  std::string path = ::testing::TempDir() + "stage_no_such_file.stage";
  expectRefusal([&] { readStageFile(path, cell, "tt"); }, {path + ":0: "});
}

TEST(StageFile, RefusesGarbledNumbers) {
  expectRefused(edited(sampleText(), "supply 1.2", "supply 1.2x"), "'1.2x' in 'supply' is not a finite number");
  expectRefused(edited(sampleText(), "row 140 20 -90", "row 140 nan -90"), "'nan' in 'row' is not a finite number");
}

TEST(StageFile, RefusesAnUnknownUnit) {
  expectRefused(edited(sampleText(), "unit time ps", "unit time hours"), "unknown time unit 'hours'");
}

TEST(StageFile, RefusesAnotherCellOrCorner) {
  expectRefused(edited(sampleText(), "cell", "cell"), "for cell sg13g2_dfrbp_1, not sg13g2_dfrbp_2",
                "sg13g2_dfrbp_2");
  expectRefused(edited(sampleText(), "corner", "corner"), "for corner tt, not ff", cell, "ff");
}

TEST(StageFile, RefusesATruncatedFile) {
  std::string text = sampleText();
  size_t cut = text.find("point 1 1");
  expectRefused(text.substr(0, cut - 1) + " // refused\n", "ends where 'point' is expected");
}

TEST(StageFile, RefusesOtherLevels) {
  expectRefused(edited(sampleText(), "levels", "levels 4"), "'levels' gives 28 levels");
  std::string levels = "levels 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 97 98 99 99.5 99.8 99.9 99.95";
  expectRefused(edited(sampleText(), levels + " 99.99", levels + " 100"), "level 27 is 100 %, not 99.99 %");
}

TEST(StageFile, RefusesWrongCountsAndOrder) {
  expectRefused(edited(sampleText(), "row 140 20 -90", "row 140 20"), "'row' takes 3 fields, not 2");
  expectRefused(edited(sampleText(), "pin_voltages -0.15 0.4 1.35", "pin_voltages -0.15 0.4 0.4"),
                "'pin_voltages' does not rise at '0.4'");
  expectRefused(edited(sampleText(), "point 0 1", "point 1 0"), "point 1 0 where point 0 1 is expected");
  expectRefused(edited(sampleText(), "grid_error", "grid_eror"), "unknown keyword 'grid_eror'");
  expectRefused(edited(sampleText(), "corner tt", "supply 1.2"), "'supply' is out of order; 'corner' is expected");
  expectRefused(sampleText() + "end_arc // refused\n", "'end_arc' after the last arc");
  expectRefused(edited(sampleText(), "number_format %.7g", "number_format %.3g"), "number format %.3g");
  expectRefused(edited(sampleText(), "table current 3 3", "table current constant 12"),
                "the current is a table over both voltages");
  expectRefused(edited(sampleText(), "table drain_capacitance constant 0.4521", "table drain_capacitance constant 0x"),
                "'0x' in 'table' is not a finite number");
  // the pin's total, its own part and the coupling, at the coupling's least knot
  expectRefused(edited(sampleText(), "table drain_capacitance constant 0.4521", "table drain_capacitance constant -0.17"),
                "the Q pin's total capacitance is not positive at gate 1.350000 V, pin -0.150000 V");
  expectRefused(edited(sampleText(), "row 0.21 0.18", "row 0.21 -0.18"), "Q gate to pin capacitance is not positive");
  expectRefused(edited(sampleText(), "row 0.17 0.26", "row 0.17 -0.26"), "Q gate to pin capacitance is not positive");
  expectRefused(edited(sampleText(), "point 1 1 D=0>D=1 1.2 0", "point 1 1 D=0>D=1 0 1.2"),
                "the gate swings the same way as the output's rise");
}

namespace {

// The sample with its clock arc given again in `state`, the second arc line marked
std::string withSecondArc(const std::string& state, const std::string& timingType = "rising_edge") {
  std::string text = sampleText();
  size_t start = text.find("arc CLK Q rising_edge rise D=0>D=1");
  std::string block = text.substr(start);
  std::string copy = block;
  copy.replace(0, std::string("arc CLK Q rising_edge rise D=0>D=1").size(),
               "arc CLK Q " + timingType + " rise " + state + " // refused");
  for (size_t at = copy.find(" D=0>D=1 "); at != std::string::npos; at = copy.find(" D=0>D=1 ", at + 1))
    copy.replace(at, 9, " " + state + " ");
  text = edited(text, "arcs 1", "arcs 2") + "\n" + copy;
  text.erase(text.find(" // refused"), std::string(" // refused").size());
  return text;
}

}  // namespace

TEST(StageFile, ReadsTwoHeldStatesOfOneArc) {
  std::string text = withSecondArc("D=1>D=1");
  text.erase(text.find(" // refused"), std::string(" // refused").size());
  std::string path = writeText(text);
  StageFile file = readStageFile(path, cell, "tt");
  std::remove(path.c_str());
  auto held = file.heldStates("CLK", "Q", "rise");
  ASSERT_EQ(held.size(), 2u);
  EXPECT_EQ(held[0]->sideState, "D=0>D=1");
  EXPECT_EQ(held[1]->sideState, "D=1>D=1");
  EXPECT_EQ(held[1]->point(1, 1).sideState, "D=1>D=1");
}

TEST(StageFile, RefusesARepeatedArcAndState) {
  expectRefused(withSecondArc("D=0>D=1"), "a second arc CLK-Q rise in side state D=0>D=1");
}

TEST(StageFile, RefusesHeldStatesOfAnotherTimingType) {
  expectRefused(withSecondArc("D=1>D=1", "falling_edge"),
                "arc CLK-Q rise is falling_edge in side state D=1>D=1 but rising_edge in D=0>D=1");
}

TEST(StageFile, RefusesAPointOfAnotherState) {
  expectRefused(edited(sampleText(), "point 1 0 D=0>D=1", "point 1 0 D=1>D=1"),
                "point 1 0 is in side state D=1>D=1, not in its arc's D=0>D=1");
}

TEST(StageFile, RefusesVersionOneAndOthers) {
  expectRefused(edited(sampleText(), "stage_file 2", "stage_file 1"), "must be characterised again");
  expectRefused(edited(sampleText(), "stage_file 2", "stage_file 3"), "stage_file version '3' is not 2");
  expectRefused(edited(sampleText(), "arc CLK Q rising_edge rise D=0>D=1", "arc CLK Q rising_edge rise"),
                "'arc' takes 5 fields, not 4");
}
