#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "spef/reduced_spef.h"
#include "spef/spef_reader.h"

#include "marked_line.h"

using ubtau::rctree::InputError;
using namespace ubtau::spef;

namespace {

ReducedNet sampleNet() {
  ReducedNet net;
  net.net = "n1";
  net.driver = "u1:Q";
  net.driverCell = "sg13g2_dfrbp_1";
  net.pi = {2.3321559307e-15, 34.323879, 6.878071009e-15};
  net.loads = {{"u2:D", 2.6303923774e-13}, {"u3:RESET_B", 1.25e-12 / 3}};
  return net;
}

std::vector<ReducedNet> readText(const std::string& text) {
  std::istringstream in(text);
  return readReducedSpef(in, "reduced.spef");
}

std::string written(const std::vector<ReducedNet>& nets, const SpefStyle& style) {
  std::ostringstream out;
  writeReducedSpef(out, nets, style, {"a header comment"});
  return out.str();
}

void expectSame(const ReducedNet& read, const ReducedNet& net) {
  auto close = [](double a, double b) { return std::abs(a - b) <= 1e-14 * std::abs(b); };
  EXPECT_EQ(read.net, net.net);
  EXPECT_EQ(read.driver, net.driver);
  EXPECT_EQ(read.driverCell, net.driverCell);
  EXPECT_TRUE(close(read.pi.near, net.pi.near)) << read.pi.near;
  EXPECT_TRUE(close(read.pi.resistance, net.pi.resistance)) << read.pi.resistance;
  EXPECT_TRUE(close(read.pi.far, net.pi.far)) << read.pi.far;
  ASSERT_EQ(read.loads.size(), net.loads.size());
  for (size_t i = 0; i < net.loads.size(); ++i) {
    EXPECT_EQ(read.loads[i].pin, net.loads[i].pin);
    EXPECT_TRUE(close(read.loads[i].elmore, net.loads[i].elmore)) << read.loads[i].elmore;
  }
}

const std::string header = R"(*SPEF "IEEE 1481-1998"
*DESIGN "inline"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
)";

const std::string goodNet = R"(*R_NET n1 9.2
*DRIVER u1:Q
*CELL sg13g2_dfrbp_1
*C2_R1_C1 2.3 34.3 6.9
*LOADS
*RC u2:D 0.263
*END
)";

// The line marked "// refused" must be the one named
void expectRefused(const std::string& text, const std::string& words) {
  int marked = ubtau::samples::markedLine(text);
  ASSERT_GT(marked, 0) << "no line marked in the text";
  try {
    readText(text);
    ADD_FAILURE() << "read the text";
  } catch (const InputError& error) {
    EXPECT_EQ(error.line(), marked) << error.what();
    EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
  }
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  return text.replace(text.find(from), from.size(), to);
}

}  // namespace

// Round trips through our own reader

TEST(ReducedSpef, FemtofaradAndOhmRoundTrip) {
  SpefStyle style;
  auto text = written({sampleNet()}, style);
  EXPECT_NE(text.find("*C2_R1_C1 2.3321559307 34.323879 6.878071009\n"), std::string::npos) << text;
  EXPECT_NE(text.find("*RC u2:D 0.26303923774\n"), std::string::npos) << text;
  EXPECT_NE(text.find("*R_NET n1 9.2102269397\n"), std::string::npos) << text;
  auto nets = readText(text);
  ASSERT_EQ(nets.size(), 1u);
  expectSame(nets[0], sampleNet());
}

TEST(ReducedSpef, PicofaradKilohmAndNameMapRoundTrip) {
  SpefStyle style;
  style.cap = SpefStyle::Cap::pf;
  style.res = SpefStyle::Res::kohm;
  style.nameMap = true;
  auto second = sampleNet();
  second.net = "n2";
  second.driver = "u4:Q";
  auto text = written({sampleNet(), second}, style);
  EXPECT_NE(text.find("*C2_R1_C1 0.0023321559307 0.034323879 0.006878071009\n"), std::string::npos) << text;
  EXPECT_NE(text.find("*DRIVER *2:Q\n"), std::string::npos) << text;
  auto nets = readText(text);
  ASSERT_EQ(nets.size(), 2u);
  expectSame(nets[0], sampleNet());
  expectSame(nets[1], second);
}

TEST(ReducedSpef, DividerAndBusDelimiterAreTheStyles) {
  SpefStyle style;
  style.divider = '.';
  style.busDelimiter = "< >";
  auto net = sampleNet();
  net.driver = "top.u1:Q";
  auto text = written({net}, style);
  EXPECT_NE(text.find("*DIVIDER .\n"), std::string::npos) << text;
  EXPECT_NE(text.find("*BUS_DELIMITER < >\n"), std::string::npos) << text;
  EXPECT_EQ(readText(text)[0].driver, "top.u1:Q");
}

TEST(ReducedSpef, CommentFollowsTheFirstLine) {
  auto text = written({sampleNet()}, SpefStyle{});
  EXPECT_EQ(text.rfind("*SPEF \"IEEE 1481-1998\"\n// a header comment\n*DESIGN", 0), 0u) << text;
}

TEST(ReducedSpef, WriterRefusesAnIncompleteNet) {
  auto net = sampleNet();
  net.driverCell.clear();
  EXPECT_THROW(written({net}, SpefStyle{}), std::invalid_argument);
  net = sampleNet();
  net.pi.far = -1e-15;
  EXPECT_THROW(written({net}, SpefStyle{}), std::invalid_argument);
}

// Refusals name the line

TEST(ReducedSpefReader, ReadsAGoodNet) {
  auto nets = readText(header + goodNet);
  ASSERT_EQ(nets.size(), 1u);
  EXPECT_DOUBLE_EQ(nets[0].pi.resistance, 34.3);
  EXPECT_DOUBLE_EQ(nets[0].loads[0].elmore, 0.263e-12);
}

TEST(ReducedSpefReader, RefusesGarbledValues) {
  expectRefused(header + replaced(goodNet, "*C2_R1_C1 2.3 34.3 6.9", "*C2_R1_C1 2.3 3x4.3 6.9 // refused"),
                "not a number");
  expectRefused(header + replaced(goodNet, "*C2_R1_C1 2.3 34.3 6.9", "*C2_R1_C1 2.3 34.3 // refused"), "fields");
  expectRefused(header + replaced(goodNet, "*C2_R1_C1 2.3 34.3 6.9", "*C2_R1_C1 2.3 -34.3 6.9 // refused"),
                "negative");
  expectRefused(header + replaced(goodNet, "*RC u2:D 0.263", "*RC u2:D 0.263 *Q 1 // refused"), "pole");
  expectRefused(header + replaced(goodNet, "*RC u2:D 0.263", "*RC u2:D 0.263\n*RC u2:D 0.3 // refused"),
                "listed twice");
}

TEST(ReducedSpefReader, RefusesSectionsOutOfOrder) {
  expectRefused(header + replaced(goodNet, "*CELL sg13g2_dfrbp_1\n*C2_R1_C1 2.3 34.3 6.9",
                                  "*C2_R1_C1 2.3 34.3 6.9 // refused"),
                "out of order");
  expectRefused(header + replaced(goodNet, "*LOADS\n*RC u2:D 0.263", "*RC u2:D 0.263 // refused"), "outside *LOADS");
  expectRefused(header + replaced(goodNet, "*LOADS\n*RC u2:D 0.263\n*END", "*END // refused"), "ends before");
  expectRefused(header + replaced(goodNet, "*LOADS", "*LOADS\n*DRIVER u9:Q // refused"), "second *DRIVER");
}

TEST(ReducedSpefReader, RefusesDetailedNetsAndMissingUnits) {
  expectRefused(header + "*D_NET n1 3 // refused\n*END\n", "only *R_NET");
  expectRefused(replaced(header, "*T_UNIT 1 PS\n", "") + replaced(goodNet, "*R_NET n1 9.2", "*R_NET n1 9.2 // refused"),
                "no *T_UNIT");
  expectRefused(header + replaced(replaced(goodNet, "*END\n", ""), "*R_NET n1 9.2", "*R_NET n1 9.2 // refused"),
                "no *END");
  EXPECT_THROW(readText(header), InputError);
  EXPECT_THROW(readReducedSpef("/tmp/nokit/missing.spef"), InputError);
}

TEST(ReducedSpefReader, DetailedReaderRefusesReducedNets) {
  std::istringstream in(header + goodNet);
  EXPECT_THROW(readSpef(in, "reduced.spef"), InputError);
}
