#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "spef/spef_reader.h"
#include "spef/spef_writer.h"

using ubtau::rctree::RcTree;
using ubtau::rctree::SourceLine;
using ubtau::rctree::TreeBuilder;
using namespace ubtau::spef;

namespace {

// u1:X feeds n1:1, which branches to u2:A through n1:2 and to u3:A, and on
// from u3:A to the output port out1
RcTree twoBranches() {
  SourceLine built{"built", 0};
  TreeBuilder builder("n1");
  builder.addPin({"u1:X", "sg13g2_buf_1", true}, built);
  builder.addPin({"u2:A", "sg13g2_inv_1", false}, built);
  builder.addPin({"u3:A", "sg13g2_inv_1", false}, built);
  builder.addPin({"out1", "", false, true}, built);
  builder.addResistor("u1:X", "n1:1", 12.5, built);
  builder.addResistor("n1:1", "n1:2", 33.3, built);
  builder.addResistor("n1:2", "u2:A", 7.25, built);
  builder.addResistor("n1:1", "u3:A", 101.7, built);
  builder.addResistor("u3:A", "out1", 1e3 / 3, built);
  builder.addCapacitance("n1:1", 1.7e-15, built);
  builder.addCapacitance("n1:2", 0.123456789012e-15, built);
  builder.addCapacitance("u2:A", 2.5e-15, built);
  builder.addCapacitance("u3:A", 1.1e-15, built);
  builder.addCapacitance("out1", 3e-15 / 7, built);
  return builder.build(built);
}

// The input port in1 drives u4:A
RcTree portDriven() {
  SourceLine built{"built", 0};
  TreeBuilder builder("in1");
  builder.addPin({"in1", "", true, true}, built);
  builder.addPin({"u4:A", "sg13g2_inv_1", false}, built);
  builder.addResistor("in1", "u4:A", 1500, built);
  builder.addCapacitance("u4:A", 2.5e-15, built);
  return builder.build(built);
}

std::vector<SpefStyle> everyStyle() {
  std::vector<SpefStyle> styles;
  for (auto cap : {SpefStyle::Cap::ff, SpefStyle::Cap::pf})
    for (auto res : {SpefStyle::Res::ohm, SpefStyle::Res::kohm})
      for (bool nameMap : {false, true}) {
        SpefStyle style;
        style.cap = cap;
        style.res = res;
        style.nameMap = nameMap;
        styles.push_back(style);
      }
  return styles;
}

std::string written(const std::vector<RcTree>& trees, const SpefStyle& style) {
  std::ostringstream out;
  writeSpef(out, trees, style);
  return out.str();
}

void expectSameTree(const RcTree& a, const RcTree& b) {
  EXPECT_EQ(a.net, b.net);
  ASSERT_EQ(a.name, b.name);
  EXPECT_EQ(a.parent, b.parent);
  for (int i = 0; i < a.size(); ++i) {
    EXPECT_NEAR(b.resistance[i], a.resistance[i], 1e-12 * std::abs(a.resistance[i])) << a.name[i];
    EXPECT_NEAR(b.capacitance[i], a.capacitance[i], 1e-12 * std::abs(a.capacitance[i])) << a.name[i];
  }
  ASSERT_EQ(a.pins.size(), b.pins.size());
  for (size_t i = 0; i < a.pins.size(); ++i) {
    EXPECT_EQ(a.pins[i].name, b.pins[i].name);
    EXPECT_EQ(a.pins[i].cell, b.pins[i].cell);
    EXPECT_EQ(a.pins[i].driver, b.pins[i].driver);
    EXPECT_EQ(a.pins[i].node, b.pins[i].node);
  }
}

}  // namespace

TEST(SpefWriter, RoundTripInEveryStyle) {
  std::vector<RcTree> trees = {twoBranches(), portDriven()};
  for (const SpefStyle& style : everyStyle()) {
    std::string text = written(trees, style);
    SCOPED_TRACE(text);
    std::istringstream in(text);
    std::vector<RcTree> back = readSpef(in, "written.spef");
    ASSERT_EQ(back.size(), trees.size());
    for (size_t i = 0; i < trees.size(); ++i)
      expectSameTree(trees[i], back[i]);
  }
}

TEST(SpefWriter, SameTreesSameBytes) {
  SpefStyle style;
  style.nameMap = true;
  style.date = "fixed";
  EXPECT_EQ(written({twoBranches()}, style), written({twoBranches()}, style));
}

TEST(SpefWriter, UnitsScaleTheValues) {
  SpefStyle style;
  std::string femto = written({portDriven()}, style);
  EXPECT_NE(femto.find("\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n"), std::string::npos) << femto;
  EXPECT_NE(femto.find("\n1 u4:A 2.5\n"), std::string::npos) << femto;
  EXPECT_NE(femto.find("\n1 u4:A in1 1500\n"), std::string::npos) << femto;

  style.cap = SpefStyle::Cap::pf;
  style.res = SpefStyle::Res::kohm;
  std::string pico = written({portDriven()}, style);
  EXPECT_NE(pico.find("\n*C_UNIT 1 PF\n*R_UNIT 1 KOHM\n"), std::string::npos) << pico;
  EXPECT_NE(pico.find("\n1 u4:A 0.0025\n"), std::string::npos) << pico;
  EXPECT_NE(pico.find("\n1 u4:A in1 1.5\n"), std::string::npos) << pico;
}

TEST(SpefWriter, ConnectionsAndNameMap) {
  SpefStyle style;
  style.nameMap = true;
  std::string text = written({twoBranches(), portDriven()}, style);
  EXPECT_NE(text.find("\n*NAME_MAP\n*1 n1\n*2 u1\n*3 u2\n*4 u3\n*5 in1\n*6 u4\n"), std::string::npos) << text;
  EXPECT_NE(text.find("\n*PORTS\nout1 O\nin1 I\n"), std::string::npos) << text;
  EXPECT_NE(text.find("\n*D_NET *1 "), std::string::npos) << text;
  EXPECT_NE(text.find("\n*I *2:X O *D sg13g2_buf_1\n*I *3:A I *D sg13g2_inv_1\n"), std::string::npos) << text;
  EXPECT_NE(text.find("\n*P out1 O\n"), std::string::npos) << text;
  EXPECT_NE(text.find("\n*P in1 I\n"), std::string::npos) << text;
  EXPECT_NE(text.find("\n1 *6:A in1 1500\n"), std::string::npos) << text;
  EXPECT_NE(text.find("\n1 *1:1 *2:X 12.5\n"), std::string::npos) << text;
}
