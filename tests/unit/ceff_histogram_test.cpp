#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "comparison.h"
#include "histogram.h"
#include "proof_deck.h"

using namespace ubtau::ceffbench;

namespace {

const std::string scratch = std::string(UBTAU_BINARY_DIR) + "/ceff-histogram-test";

const std::string header =
    "corner,cell,net,arc,edge,other_load,driver,side_state,input_slew_ps,ceff_ff,rd_ohm,rd_limited,sink,"
    "ubtau_delay_ps,ngspice_delay_ps,delay_ratio,ubtau_slew_ps,ngspice_slew_ps,slew_ratio";

int binNamed(const std::string& label) {
  for (int bin = 0; bin < ErrorHistogram::binCount; ++bin)
    if (ErrorHistogram::binLabel(bin) == label)
      return bin;
  throw std::runtime_error("no bin " + label);
}

std::string binOfValue(double ratio) {
  return ErrorHistogram::binLabel(ErrorHistogram::binOf(ratio));
}

std::string full(double value) {
  char text[64];
  std::snprintf(text, sizeof text, "%.17g", value);
  return text;
}

// One CSV row whose ratio columns agree with its ps columns
std::string csvRow(const std::string& corner, const ArcClass& arc, const std::string& driver, double ubtauDelayPs,
                   double ngspiceDelayPs, double ubtauSlewPs = 40, double ngspiceSlewPs = 40.5,
                   const std::string& cell = cellName) {
  std::string side = arc.async() ? "\"CLK=1,D=0\"" : "\"D=0>D=1\"";
  return corner + "," + cell + ",chain_5_c," + arc.arc() + "," + arc.edgeName() + ",ceff," + driver + "," + side +
         ",98.5,8.94,1823.8,no,s1:CLK," + full(ubtauDelayPs) + "," + full(ngspiceDelayPs) + "," +
         full(errorRatio(ubtauDelayPs * 1e-12, ngspiceDelayPs * 1e-12)) + "," + full(ubtauSlewPs) + "," +
         full(ngspiceSlewPs) + "," + full(errorRatio(ubtauSlewPs * 1e-12, ngspiceSlewPs * 1e-12));
}

// A stage and a Thevenin row of every cell and arc class but the ones left
// out, named as "CELL ARC EDGE"
std::string rowsFile(const std::string& corner, const std::vector<std::string>& leftOut = {},
                     const std::vector<std::string>& cells = {cellName}) {
  std::string text = header + "\n";
  for (const auto& cell : cells)
    for (const auto& arc : arcClasses()) {
      if (std::find(leftOut.begin(), leftOut.end(), cell + " " + arc.label()) != leftOut.end())
        continue;
      text += csvRow(corner, arc, "stage", 210, 200, 40, 40.5, cell) + "\n";
      text += csvRow(corner, arc, "thevenin", 195, 200, 40, 40.5, cell) + "\n";
    }
  return text;
}

std::string write(const std::string& name, const std::string& text) {
  std::filesystem::create_directories(scratch);
  std::string path = scratch + "/" + name;
  std::ofstream(path) << text;
  return path;
}

// Line `number` (1 is the header) with one field replaced
std::string replaceField(const std::string& text, int number, int field, const std::string& value) {
  std::istringstream lines(text);
  std::string line, result;
  for (int i = 1; std::getline(lines, line); ++i) {
    if (i == number) {
      // the side state's quoted comma is no field separator
      std::vector<std::string> fields;
      std::string current;
      bool quoted = false;
      for (char c : line) {
        if (c == '"')
          quoted = !quoted;
        if (c == ',' && !quoted) {
          fields.push_back(current);
          current.clear();
        } else {
          current += c;
        }
      }
      fields.push_back(current);
      fields.at(field) = value;
      line.clear();
      for (size_t j = 0; j < fields.size(); ++j)
        line += (j ? "," : "") + fields[j];
    }
    result += line + "\n";
  }
  return result;
}

std::string refusal(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

bool contains(const std::string& text, const std::string& part) {
  return text.find(part) != std::string::npos;
}

}  // namespace

// Bins
TEST(CeffHistogramBins, HandMadeErrors) {
  ErrorHistogram histogram;
  for (double ratio : {-7.0, -1.0000001, -1.0, -0.95, -0.3, -0.25, 0.0, 0.3, 0.35, 0.9, 1.0, 1.0000001, 3.0})
    histogram.add(ratio);

  EXPECT_EQ(histogram.total(), 13u);
  EXPECT_EQ(histogram.count(binNamed("< -1")), 2u);
  EXPECT_EQ(histogram.count(binNamed("[-1.0, -0.9)")), 2u);
  EXPECT_EQ(histogram.count(binNamed("[-0.3, -0.2)")), 2u);
  EXPECT_EQ(histogram.count(binNamed("[0.0, 0.1)")), 1u);
  EXPECT_EQ(histogram.count(binNamed("[0.3, 0.4)")), 2u);
  EXPECT_EQ(histogram.count(binNamed("[0.9, 1.0]")), 2u);
  EXPECT_EQ(histogram.count(binNamed("> 1")), 2u);
  EXPECT_EQ(histogram.count(binNamed("[0.2, 0.3)")), 0u);
  EXPECT_EQ(histogram.count(binNamed("[-0.4, -0.3)")), 0u);
  EXPECT_DOUBLE_EQ(histogram.worst(), 7.0);
}

TEST(CeffHistogramBins, EdgesAndLimits) {
  EXPECT_EQ(binOfValue(0.3), "[0.3, 0.4)");
  EXPECT_EQ(binOfValue(std::nextafter(0.3, 0.0)), "[0.2, 0.3)");
  EXPECT_EQ(binOfValue(-0.3), "[-0.3, -0.2)");
  EXPECT_EQ(binOfValue(std::nextafter(-0.3, -1.0)), "[-0.4, -0.3)");
  EXPECT_EQ(binOfValue(0.7), "[0.7, 0.8)");
  EXPECT_EQ(binOfValue(-1.0), "[-1.0, -0.9)");
  EXPECT_EQ(binOfValue(1.0), "[0.9, 1.0]");
  EXPECT_EQ(binOfValue(std::nextafter(-1.0, -2.0)), "< -1");
  EXPECT_EQ(binOfValue(std::nextafter(1.0, 2.0)), "> 1");
}

TEST(CeffHistogramBins, LabelsInOrder) {
  EXPECT_EQ(ErrorHistogram::binLabel(0), "< -1");
  EXPECT_EQ(ErrorHistogram::binLabel(1), "[-1.0, -0.9)");
  EXPECT_EQ(ErrorHistogram::binLabel(10), "[-0.1, 0.0)");
  EXPECT_EQ(ErrorHistogram::binLabel(11), "[0.0, 0.1)");
  EXPECT_EQ(ErrorHistogram::binLabel(20), "[0.9, 1.0]");
  EXPECT_EQ(ErrorHistogram::binLabel(21), "> 1");
  EXPECT_THROW(ErrorHistogram::binLabel(22), std::out_of_range);
}

TEST(CeffHistogramBins, NonFiniteRefused) {
  ErrorHistogram histogram;
  std::string message = refusal([&] { histogram.add(std::numeric_limits<double>::quiet_NaN()); });
  EXPECT_TRUE(contains(message, "nan")) << message;
  EXPECT_THROW(histogram.add(std::numeric_limits<double>::infinity()), std::invalid_argument);
  EXPECT_THROW(histogram.add(-std::numeric_limits<double>::infinity()), std::invalid_argument);
  EXPECT_EQ(histogram.total(), 0u);
}

TEST(CeffHistogramBins, WorstInEitherOrder) {
  ErrorHistogram first, second;
  first.add(-0.5);
  first.add(0.3);
  second.add(0.3);
  second.add(-0.5);
  EXPECT_EQ(first.worst(), 0.5);
  EXPECT_EQ(second.worst(), 0.5);
}

// Signed ratio
TEST(CeffHistogramRatio, SignFlipsAboveTheFloor) {
  double late = signedErrorRatio(105e-12, 100e-12), early = signedErrorRatio(100e-12, 105e-12);
  EXPECT_NEAR(late, 1.0, 1e-12);  // over 5 ps
  EXPECT_NEAR(early, -5.0 / 5.25, 1e-12);
  EXPECT_EQ(std::fabs(late), errorRatio(105e-12, 100e-12));
  EXPECT_EQ(std::fabs(early), errorRatio(100e-12, 105e-12));
}

TEST(CeffHistogramRatio, SignFlipsAtTheFloor) {
  double late = signedErrorRatio(11e-12, 10e-12), early = signedErrorRatio(10e-12, 11e-12);
  EXPECT_NEAR(late, 0.5, 1e-12);  // over 2 ps, 5% is 0.5 ps
  EXPECT_NEAR(early, -0.5, 1e-12);
  EXPECT_EQ(std::fabs(late), errorRatio(11e-12, 10e-12));
  EXPECT_EQ(std::fabs(early), errorRatio(10e-12, 11e-12));
}

TEST(CeffHistogramRatio, HandValue) {
  // 232.7377 against 232.5766 ps: 0.1611 ps over 11.62883 ps
  EXPECT_NEAR(signedErrorRatio(232.7377e-12, 232.5766e-12), 0.1611 / 11.62883, 1e-9);
}

// Reader
TEST(CeffHistogramReader, ReadsTheChosenRows) {
  std::string path = write("good.csv", rowsFile("tt"));
  auto corners = readRowsFile(path, Driver::stage, OtherLoad::ceff);
  ASSERT_EQ(corners.size(), 1u);
  EXPECT_EQ(corners[0].corner, "tt");
  EXPECT_EQ(corners[0].file, path);
  ASSERT_EQ(corners[0].rows.size(), 6u);
  EXPECT_EQ(corners[0].rows[0].driver, Driver::stage);
  EXPECT_NEAR(corners[0].rows[0].ubtauDelay, 210e-12, 1e-24);
  EXPECT_NEAR(corners[0].rows[0].ceff, 8.94e-15, 1e-27);
  EXPECT_EQ(corners[0].rows[4].sideState, "CLK=1,D=0");

  auto thevenin = readRowsFile(path, Driver::thevenin, OtherLoad::ceff);
  ASSERT_EQ(thevenin[0].rows.size(), 6u);
  EXPECT_NEAR(thevenin[0].rows[0].ubtauDelay, 195e-12, 1e-24);
  EXPECT_TRUE(readRowsFile(path, Driver::stage, OtherLoad::light)[0].rows.empty());
}

TEST(CeffHistogramReader, MissingFileRefused) {
  std::string path = scratch + "/absent.csv";
  std::string message = refusal([&] { readRowsFile(path, Driver::stage, OtherLoad::ceff); });
  EXPECT_TRUE(contains(message, path)) << message;
}

TEST(CeffHistogramReader, EmptyFileRefused) {
  std::string empty = write("empty.csv", "");
  EXPECT_TRUE(contains(refusal([&] { readRowsFile(empty, Driver::stage, OtherLoad::ceff); }), empty));
  std::string headerOnly = write("header_only.csv", header + "\n");
  EXPECT_TRUE(contains(refusal([&] { readRowsFile(headerOnly, Driver::stage, OtherLoad::ceff); }), headerOnly));
}

TEST(CeffHistogramReader, GarbledNumberRefused) {
  std::string path = write("garbled.csv", replaceField(rowsFile("tt"), 3, 13, "21O.5"));
  std::string message = refusal([&] { readRowsFile(path, Driver::stage, OtherLoad::ceff); });
  EXPECT_TRUE(contains(message, path + ":3: ubtau_delay_ps")) << message;

  std::string nan = write("nan.csv", replaceField(rowsFile("tt"), 2, 14, "nan"));
  message = refusal([&] { readRowsFile(nan, Driver::stage, OtherLoad::ceff); });
  EXPECT_TRUE(contains(message, nan + ":2: ngspice_delay_ps")) << message;
}

TEST(CeffHistogramReader, MissingColumnRefused) {
  std::string text = rowsFile("tt");
  text.replace(text.find(",slew_ratio"), std::string(",slew_ratio").size(), ",ratio_of_slew");
  std::string path = write("no_column.csv", text);
  std::string message = refusal([&] { readRowsFile(path, Driver::stage, OtherLoad::ceff); });
  EXPECT_TRUE(contains(message, path + ":1: no column slew_ratio")) << message;
}

TEST(CeffHistogramReader, UnknownValuesRefused) {
  std::string arc = write("arc.csv", replaceField(rowsFile("tt"), 4, 3, "D-Q"));
  std::string message = refusal([&] { readRowsFile(arc, Driver::stage, OtherLoad::ceff); });
  EXPECT_TRUE(contains(message, arc + ":4: arc class 'D-Q fall'")) << message;

  std::string edge = write("edge.csv", replaceField(rowsFile("tt"), 10, 4, "rise"));  // RESET_B-Q falls only
  message = refusal([&] { readRowsFile(edge, Driver::stage, OtherLoad::ceff); });
  EXPECT_TRUE(contains(message, edge + ":10: arc class 'RESET_B-Q rise'")) << message;

  std::string driver = write("driver.csv", replaceField(rowsFile("tt"), 3, 6, "ideal"));
  EXPECT_TRUE(contains(refusal([&] { readRowsFile(driver, Driver::stage, OtherLoad::ceff); }), driver + ":3"));

  std::string load = write("load.csv", replaceField(rowsFile("tt"), 2, 5, "heavy"));
  EXPECT_TRUE(contains(refusal([&] { readRowsFile(load, Driver::stage, OtherLoad::ceff); }), load + ":2"));
}

TEST(CeffHistogramReader, RatioOutOfStepRefused) {
  double ratio = errorRatio(210e-12, 200e-12);
  std::string past = write("out_of_step.csv", replaceField(rowsFile("tt"), 2, 15, full(ratio * (1 + 2e-9))));
  std::string message = refusal([&] { readRowsFile(past, Driver::stage, OtherLoad::ceff); });
  EXPECT_TRUE(contains(message, past + ":2: delay_ratio")) << message;

  std::string within = write("in_step.csv", replaceField(rowsFile("tt"), 2, 15, full(ratio * (1 + 5e-10))));
  EXPECT_NO_THROW(readRowsFile(within, Driver::stage, OtherLoad::ceff));

  // a Thevenin row is checked though it is not kept
  double slew = errorRatio(40e-12, 40.5e-12);
  std::string slewPast = write("slew_out_of_step.csv", replaceField(rowsFile("tt"), 3, 18, full(slew + 1e-3)));
  message = refusal([&] { readRowsFile(slewPast, Driver::stage, OtherLoad::ceff); });
  EXPECT_TRUE(contains(message, slewPast + ":3: slew_ratio")) << message;
}

TEST(CeffHistogramReader, CornerLackingAClassRefused) {
  std::string path = write("lacking.csv", rowsFile("ss", {std::string(cellName) + " RESET_B-Q_N rise"}));
  auto corners = readRowsFile(path, Driver::stage, OtherLoad::ceff);
  std::string message = refusal([&] { cornerHistograms(corners.at(0), {cellName}); });
  EXPECT_TRUE(contains(message, path)) << message;
  EXPECT_TRUE(contains(message, "corner ss")) << message;
  EXPECT_TRUE(contains(message, "RESET_B-Q_N rise")) << message;

  // every row left out by the driver and other load chosen
  auto light = readRowsFile(write("full.csv", rowsFile("ss")), Driver::stage, OtherLoad::light);
  EXPECT_TRUE(contains(refusal([&] { cornerHistograms(light.at(0), {cellName}); }), "CLK-Q rise"));
}

TEST(CeffHistogramReader, RepeatedRowRefused) {
  std::string text = rowsFile("tt");
  std::string second = text.substr(text.find('\n') + 1);
  second = second.substr(0, second.find('\n') + 1);
  std::string path = write("repeated.csv", text + second);
  std::string message = refusal([&] { readRowsFile(path, Driver::stage, OtherLoad::ceff); });
  EXPECT_TRUE(contains(message, path + ":14: a second row of tt sg13g2_dfrbp_1 chain_5_c CLK-Q rise ceff stage s1:CLK"))
      << message;
}

TEST(CeffHistogramReader, HeldStatesListed) {
  std::string listed = write("held.csv", replaceField(rowsFile("tt"), 10, 7, "\"CLK=0,D=0;CLK=1,D=0\""));
  auto corners = readRowsFile(listed, Driver::stage, OtherLoad::ceff);
  EXPECT_EQ(corners.at(0).rows.at(4).sideState, "CLK=0,D=0;CLK=1,D=0");

  for (const char* garbled : {"\"CLK=0,D=0;\"", "\"CLK=0,D=0;CLK=0,D=0\"", "\"CLK=0,D=0;D=0>D=1\""}) {
    std::string path = write("held_garbled.csv", replaceField(rowsFile("tt"), 10, 7, garbled));
    std::string message = refusal([&] { readRowsFile(path, Driver::stage, OtherLoad::ceff); });
    EXPECT_TRUE(contains(message, path + ":10")) << garbled << ": " << message;
  }
}

TEST(CeffHistogramReader, CornersOrderedAndNotRepeated) {
  std::vector<std::string> paths = {write("ff.csv", rowsFile("ff")), write("hot.csv", rowsFile("hot")),
                                    write("tt.csv", rowsFile("tt")), write("ss.csv", rowsFile("ss"))};
  auto corners = readRowsFiles(paths, Driver::stage, OtherLoad::ceff);
  ASSERT_EQ(corners.size(), 4u);
  EXPECT_EQ(corners[0].corner, "tt");
  EXPECT_EQ(corners[1].corner, "ss");
  EXPECT_EQ(corners[2].corner, "ff");
  EXPECT_EQ(corners[3].corner, "hot");

  std::string again = write("tt_again.csv", rowsFile("tt"));
  std::string message = refusal([&] { readRowsFiles({paths[2], again}, Driver::stage, OtherLoad::ceff); });
  EXPECT_TRUE(contains(message, again + ": corner tt")) << message;
}

// Rendering
TEST(CeffHistogramRender, SixClassExample) {
  // signed delay ratios per class; every slew is 0.75 ps fast
  const std::vector<std::vector<double>> delays = {{0.35}, {-0.35}, {1.5}, {-2.0}, {0.05}, {0.05, -0.95}};
  CornerRows rows{"tt", "memory", Driver::stage, OtherLoad::ceff, {}};
  for (size_t i = 0; i < arcClasses().size(); ++i)
    for (double ratio : delays[i]) {
      SinkRow row;
      row.key.cell = cellName;
      row.key.arc = arcClasses()[i].arc();
      row.key.edge = arcClasses()[i].edgeName();
      row.ngspiceDelay = 100e-12;
      row.ubtauDelay = 100e-12 + ratio * 5e-12;
      row.ngspiceSlew = 100e-12;
      row.ubtauSlew = 99.25e-12;
      rows.rows.push_back(row);
    }
  std::string text = renderHistograms({cornerHistograms(rows, {cellName})});
  auto slewStart = text.find("### tt slew, sg13g2_dfrbp_1, stage driver, ceff other load\n");
  ASSERT_NE(slewStart, std::string::npos) << text;
  std::string delay = text.substr(0, slewStart), slew = text.substr(slewStart);

  EXPECT_EQ(delay.rfind("### tt delay, sg13g2_dfrbp_1, stage driver, ceff other load\n\n", 0), 0u) << text;
  for (const std::string line :
       {"| signed ratio | CLK-Q rise | CLK-Q fall | CLK-Q_N rise | CLK-Q_N fall | RESET_B-Q fall | RESET_B-Q_N rise |",
        "| < -1 | 0 | 0 | 0 | 1 | 0 | 0 |", "| [-1.0, -0.9) | 0 | 0 | 0 | 0 | 0 | 1 |",
        "| [-0.4, -0.3) | 0 | 1 | 0 | 0 | 0 | 0 |", "| [0.0, 0.1) | 0 | 0 | 0 | 0 | 1 | 1 |",
        "| [0.3, 0.4) | 1 | 0 | 0 | 0 | 0 | 0 |", "| [0.9, 1.0] | 0 | 0 | 0 | 0 | 0 | 0 |",
        "| > 1 | 0 | 0 | 1 | 0 | 0 | 0 |", "| rows | 1 | 1 | 1 | 1 | 1 | 2 |",
        "| worst abs ratio | 0.350 | 0.350 | 1.500 | 2.000 | 0.050 | 0.950 |"})
    EXPECT_TRUE(contains(delay, line + "\n")) << line << "\n" << text;
  EXPECT_TRUE(contains(slew, "| [-0.2, -0.1) | 1 | 1 | 1 | 1 | 1 | 2 |\n")) << text;
  EXPECT_TRUE(contains(slew, "| worst abs ratio | 0.150 | 0.150 | 0.150 | 0.150 | 0.150 | 0.150 |\n")) << text;
  EXPECT_EQ(std::count(text.begin(), text.end(), '\n'), 2 * (2 + 2 + 22 + 2) + 1);
}

// Two cells
const std::string secondCell = "sg13g2_dfrbp_2";

TEST(CeffHistogramCells, RowsOfBothCellsReadBack) {
  std::string path = write("both.csv", rowsFile("tt", {}, {secondCell, cellName}));
  auto corners = readRowsFile(path, Driver::stage, OtherLoad::ceff);
  ASSERT_EQ(corners.size(), 1u);
  ASSERT_EQ(corners[0].rows.size(), 12u);
  EXPECT_EQ(corners[0].rows[0].key.cell, secondCell);
  EXPECT_EQ(corners[0].rows[6].key.cell, cellName);
  EXPECT_EQ(cellsOf(corners), (std::vector<std::string>{cellName, secondCell}));

  auto histograms = cornerHistograms(corners[0], cellsOf(corners));
  ASSERT_EQ(histograms.cells.size(), 2u);
  for (const auto& cell : histograms.cells)
    for (const auto& arc : cell.arcs)
      EXPECT_EQ(arc.delay.total(), 1u) << cell.cell;
  std::string text = renderHistograms({histograms});
  EXPECT_TRUE(contains(text, "### tt delay, sg13g2_dfrbp_1, stage driver, ceff other load\n")) << text;
  EXPECT_TRUE(contains(text, "### tt delay, sg13g2_dfrbp_2, stage driver, ceff other load\n")) << text;
  EXPECT_TRUE(contains(text, "### tt slew, sg13g2_dfrbp_2, stage driver, ceff other load\n")) << text;
  EXPECT_LT(text.find("### tt delay, sg13g2_dfrbp_2"), text.find("### tt slew, sg13g2_dfrbp_1")) << text;
}

TEST(CeffHistogramCells, CornerLackingOneCellsClassRefused) {
  // the second cell lacks a class at ss, then lacks every row there
  std::vector<std::string> paths = {write("tt_both.csv", rowsFile("tt", {}, {cellName, secondCell})),
                                    write("ss_lacking.csv", rowsFile("ss", {secondCell + " RESET_B-Q fall"},
                                                                     {cellName, secondCell}))};
  auto corners = readRowsFiles(paths, Driver::stage, OtherLoad::ceff);
  auto cells = cellsOf(corners);
  ASSERT_EQ(cells.size(), 2u);
  EXPECT_NO_THROW(cornerHistograms(corners.at(0), cells));
  std::string message = refusal([&] { cornerHistograms(corners.at(1), cells); });
  EXPECT_TRUE(contains(message, paths[1] + ": corner ss")) << message;
  EXPECT_TRUE(contains(message, "sg13g2_dfrbp_2 RESET_B-Q fall")) << message;

  paths[1] = write("ss_one_cell.csv", rowsFile("ss"));
  corners = readRowsFiles(paths, Driver::stage, OtherLoad::ceff);
  message = refusal([&] { cornerHistograms(corners.at(1), cellsOf(corners)); });
  EXPECT_TRUE(contains(message, "sg13g2_dfrbp_2 CLK-Q rise")) << message;
}

TEST(CeffHistogramCells, UnknownOrUnconfiguredCellRefused) {
  std::string unknown = write("unknown_cell.csv", replaceField(rowsFile("tt"), 5, 1, "sg13g2_nocell_1"));
  std::string message = refusal([&] { readRowsFile(unknown, Driver::stage, OtherLoad::ceff); });
  EXPECT_TRUE(contains(message, unknown + ":5")) << message;
  EXPECT_TRUE(contains(message, "sg13g2_nocell_1")) << message;

  auto both = readRowsFile(write("both_again.csv", rowsFile("tt", {}, {cellName, secondCell})), Driver::stage,
                           OtherLoad::ceff);
  message = refusal([&] { cornerHistograms(both.at(0), {cellName}); });
  EXPECT_TRUE(contains(message, "cell sg13g2_dfrbp_2, which is not among the cells configured")) << message;
  EXPECT_FALSE(refusal([&] { cornerHistograms(both.at(0), {}); }).empty());
}

TEST(CeffHistogramCells, SameRowOfTheOtherCellIsNoRepeat) {
  std::string text = rowsFile("tt");
  std::string first = text.substr(text.find('\n') + 1);
  first = first.substr(0, first.find('\n') + 1);
  std::string other = first;
  other.replace(other.find(cellName), std::string(cellName).size(), secondCell);
  EXPECT_NO_THROW(readRowsFile(write("other_cell_row.csv", text + other), Driver::stage, OtherLoad::ceff));
}
