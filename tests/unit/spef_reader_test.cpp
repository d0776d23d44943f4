#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "spef/spef_reader.h"

#include "marked_line.h"

using ubtau::rctree::InputError;
using ubtau::rctree::RcTree;
using namespace ubtau::spef;

namespace {

const std::string fixtures = std::string(UBTAU_SOURCE_DIR) + "/tests/fixtures/spef/";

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

const std::string connection = R"(*D_NET n1 3
*CONN
*I u1:X O *D sg13g2_buf_1
*I u2:A I *D sg13g2_inv_1
)";

std::vector<RcTree> readText(const std::string& text) {
  std::istringstream in(text);
  return readSpef(in, "inline.spef");
}

double resistanceAt(const RcTree& tree, const std::string& node) {
  int index = tree.find(node);
  EXPECT_GE(index, 0) << node;
  return index < 0 ? 0 : tree.resistance[index];
}

double capacitanceAt(const RcTree& tree, const std::string& node) {
  int index = tree.find(node);
  EXPECT_GE(index, 0) << node;
  return index < 0 ? 0 : tree.capacitance[index];
}

// The text marks the line that must be refused with "// refused"
void expectRefused(const std::string& text, const std::string& words) {
  int marked = ubtau::samples::markedLine(text);
  ASSERT_GT(marked, 0) << "no line marked in the text";

  try {
    readText(text);
    ADD_FAILURE() << "read the text";
  } catch (const InputError& error) {
    std::string message = error.what();
    EXPECT_EQ(error.file(), "inline.spef");
    EXPECT_EQ(error.line(), marked) << message;
    EXPECT_EQ(message.rfind("inline.spef:" + std::to_string(marked) + ": ", 0), 0u) << message;
    EXPECT_NE(message.find(words), std::string::npos) << message;
  }
}

}  // namespace

// Units

TEST(SpefReader, FemtofaradAndOhm) {
  RcTree tree = readNet(fixtures + "ff_ohm.spef");
  EXPECT_EQ(capacitanceAt(tree, "n1:1"), 2.5e-15);
  EXPECT_EQ(capacitanceAt(tree, "u2:A"), 3e-15);
  EXPECT_EQ(resistanceAt(tree, "n1:1"), 120.0);
  EXPECT_EQ(resistanceAt(tree, "u2:A"), 45.5);
}

TEST(SpefReader, Picofarad) {
  RcTree tree = readNet(fixtures + "pf_ohm.spef");
  EXPECT_EQ(capacitanceAt(tree, "n1:1"), 2.5e-12);
  EXPECT_EQ(resistanceAt(tree, "n1:1"), 120.0);
}

TEST(SpefReader, Kiloohm) {
  RcTree tree = readNet(fixtures + "ff_kohm.spef");
  EXPECT_EQ(resistanceAt(tree, "n1:1"), 1500.0);
  EXPECT_EQ(resistanceAt(tree, "u2:A"), 250.0);
  EXPECT_EQ(capacitanceAt(tree, "n1:1"), 2.5e-15);
}

TEST(SpefReader, UnitMultiplier) {
  std::string text = header + connection + "*CAP\n1 n1:1 4\n*RES\n1 u1:X n1:1 3\n2 n1:1 u2:A 5\n*END\n";
  text.replace(text.find("*C_UNIT 1 FF"), 12, "*C_UNIT 0.5 PF");
  text.replace(text.find("*R_UNIT 1 OHM"), 13, "*R_UNIT 10 OHM");
  RcTree tree = readText(text).at(0);
  EXPECT_DOUBLE_EQ(capacitanceAt(tree, "n1:1"), 2e-12);
  EXPECT_DOUBLE_EQ(resistanceAt(tree, "u2:A"), 50.0);
}

// Names and pins

TEST(SpefReader, NameMapExpanded) {
  RcTree tree = readNet(fixtures + "name_map.spef");
  EXPECT_EQ(tree.net, "clk_buffered");
  EXPECT_EQ(tree.name, (std::vector<std::string>{"u_buf:X", "clk_buffered:1", "u_ff:CLK", "clk_out"}));
  EXPECT_EQ(tree.parent, (std::vector<int>{-1, 0, 1, 1}));
  ASSERT_EQ(tree.pins.size(), 3u);
  EXPECT_EQ(tree.pins[0].cell, "sg13g2_buf_1");
  EXPECT_TRUE(tree.pins[0].driver);
  EXPECT_EQ(tree.pins[2].name, "clk_out");
  EXPECT_EQ(tree.pins[2].cell, "");
  EXPECT_FALSE(tree.pins[2].driver);
  EXPECT_EQ(capacitanceAt(tree, "clk_out"), 0.5e-15);
}

TEST(SpefReader, InputPortDrives) {
  RcTree tree = readText(header + R"(*D_NET in1 2
*CONN
*P in1 I
*I u1:A I *D sg13g2_inv_1
*CAP
1 u1:A 2
*RES
1 in1 u1:A 7
*END
)").at(0);
  EXPECT_EQ(tree.name.at(0), "in1");
  EXPECT_TRUE(tree.pins.at(0).driver);
  EXPECT_FALSE(tree.pins.at(1).driver);
}

TEST(SpefReader, EveryNetInOrder) {
  std::string second = connection;
  second.replace(second.find("n1"), 2, "n2");
  std::string text = header + connection + "*RES\n1 u1:X u2:A 5\n*END\n" + second + "*RES\n1 u1:X u2:A 6\n*END\n";
  std::vector<RcTree> trees = readText(text);
  ASSERT_EQ(trees.size(), 2u);
  EXPECT_EQ(trees[0].net, "n1");
  EXPECT_EQ(trees[1].net, "n2");
  EXPECT_EQ(trees[1].resistance.at(1), 6.0);
}

// Refusals

TEST(SpefReader, MissingFileIsNamed) {
  const std::string path = fixtures + "nokit.spef";
  try {
    readSpef(path);
    FAIL() << "read a missing file";
  } catch (const InputError& error) {
    EXPECT_EQ(error.file(), path);
    EXPECT_EQ(std::string(error.what()).rfind(path + ":0: ", 0), 0u) << error.what();
  }
}

TEST(SpefReader, GarbledNumberInFile) {
  try {
    readNet(fixtures + "garbled_number.spef");
    FAIL() << "read 45.5O as a number";
  } catch (const InputError& error) {
    EXPECT_EQ(error.file(), fixtures + "garbled_number.spef");
    EXPECT_EQ(error.line(), 29);
    EXPECT_NE(std::string(error.what()).find("'45.5O' is not a number"), std::string::npos) << error.what();
  }
}

TEST(SpefReader, MissingCapacitanceUnitInFile) {
  try {
    readNet(fixtures + "missing_c_unit.spef");
    FAIL() << "read a file without *C_UNIT";
  } catch (const InputError& error) {
    EXPECT_EQ(error.line(), 16);
    EXPECT_NE(std::string(error.what()).find("no *C_UNIT"), std::string::npos) << error.what();
  }
}

TEST(SpefReader, MissingResistanceUnit) {
  std::string text = header + "*D_NET n1 3 // refused\n*END\n";
  text.erase(text.find("*R_UNIT 1 OHM\n"), 14);
  expectRefused(text, "no *R_UNIT");
}

TEST(SpefReader, MissingUnitWithoutNets) {
  expectRefused(header.substr(0, header.find("*C_UNIT")) + "*R_UNIT 1 OHM // refused\n", "no *C_UNIT");
}

TEST(SpefReader, UnknownUnitWord) {
  std::string text = header;
  text.replace(text.find("*C_UNIT 1 FF"), 12, "*C_UNIT 1 XF // refused");
  expectRefused(text, "unknown unit 'XF'");
}

TEST(SpefReader, CouplingCapacitor) {
  expectRefused(header + connection + "*CAP\n1 n1:1 n2:1 0.2 // refused\n*END\n", "coupling capacitor");
}

TEST(SpefReader, Loop) {
  expectRefused(header + connection + R"(*RES
1 u1:X n1:1 10
2 n1:1 u2:A 10 // refused
3 u1:X u2:A 10
*END
)",
                "loop");
}

TEST(SpefReader, NodeWithoutPathToDriver) {
  expectRefused(header + connection + R"(*CAP
1 n1:9 1 // refused
*RES
1 u1:X u2:A 10
*END
)",
                "no path to driver");
}

TEST(SpefReader, SecondDriver) {
  expectRefused(header + connection + "*I u3:X O *D sg13g2_buf_1 // refused\n*RES\n1 u1:X u2:A 1\n2 u2:A u3:X 1\n*END\n",
                "second driver u3:X");
}

TEST(SpefReader, ZeroResistance) {
  expectRefused(header + connection + "*RES\n1 u1:X u2:A 0 // refused\n*END\n", "not positive");
}

TEST(SpefReader, NegativeResistance) {
  expectRefused(header + connection + "*RES\n1 u1:X u2:A -2 // refused\n*END\n", "not positive");
}

TEST(SpefReader, NegativeCapacitance) {
  expectRefused(header + connection + "*CAP\n1 u2:A -0.5 // refused\n*RES\n1 u1:X u2:A 1\n*END\n",
                "negative capacitance");
}

TEST(SpefReader, BidirectionalPin) {
  expectRefused(header + connection + "*I u3:Y B *D sg13g2_buf_1 // refused\n*END\n", "bidirectional pin u3:Y");
}

TEST(SpefReader, WrongFieldCount) {
  expectRefused(header + connection + "*CAP\n1 n1:1 // refused\n*END\n", "*CAP entry has 2 fields");
}

TEST(SpefReader, UnknownKeywordInsideNet) {
  expectRefused(header + connection + "*NOKIT 1 // refused\n*END\n", "unknown keyword *NOKIT");
}

TEST(SpefReader, UndefinedNameMapIndex) {
  expectRefused(header + "*NAME_MAP\n*1 n1\n*D_NET *1 3\n*CONN\n*I *7:X O // refused\n*END\n",
                "name map index *7 is not defined");
}

TEST(SpefReader, NetWithoutEnd) {
  expectRefused(header + "*D_NET n1 3 // refused\n*CONN\n*I u1:X O\n", "no *END");
  expectRefused(header + "*D_NET n1 3 // refused\n*CONN\n*I u1:X O\n*D_NET n2 3\n*END\n", "no *END");
}

TEST(SpefReader, ReducedAndPhysicalNets) {
  expectRefused(header + "*R_NET n1 3 // refused\n*END\n", "*R_NET is not supported");
  expectRefused(header + "*D_PNET n1 3 // refused\n*END\n", "*D_PNET is not supported");
}

TEST(SpefReader, ReadNetWantsOneNet) {
  std::string text = header + connection + "*RES\n1 u1:X u2:A 5\n*END\n*D_NET n2 3\n*CONN\n*I u3:X O\n*END\n";
  std::istringstream in(text);
  try {
    readNet(in, "inline.spef");
    FAIL() << "read two nets as one";
  } catch (const InputError& error) {
    EXPECT_EQ(error.line(), 17);
    EXPECT_NE(std::string(error.what()).find("second *D_NET n2"), std::string::npos) << error.what();
  }
}
