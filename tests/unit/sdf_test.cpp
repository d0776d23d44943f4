#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "ceff/delay_report.h"
#include "ceff/net_timing.h"
#include "liberty/liberty.h"
#include "sdf/net_delays.h"
#include "sdf/sdf_writer.h"

using namespace ubtau;

namespace {

ceff::DelayReport report(const std::string& edge, double driverDelay, double firstSink, double secondSink) {
  ceff::DelayReport timing;
  timing.net = "net7";
  timing.cell = "sg13g2_dfrbp_1";
  timing.relatedPin = "CLK";
  timing.outputPin = "Q";
  timing.edge = edge;
  timing.timingType = "rising_edge";
  timing.driverDelay = driverDelay;
  timing.sinks = {{"s1:D", firstSink, 0}, {"u1/s2:RESET_B", secondSink, 0}};
  return timing;
}

sdf::NetDelays twoLoads() {
  sdf::NetDelays net;
  net.design = "top";
  net.driverPin = "drv:Q";
  net.timingSense = "non_unate";
  net.timeUnit = 1e-9;
  net.rise = report("rise", 0.2314564e-9, 0.2320000e-9, 0.2333333e-9);
  net.fall = report("fall", 0.1987654e-9, 0.1990000e-9, 0.2000004e-9);
  return net;
}

// The clear arc of the same cell has the fall alone
sdf::NetDelays clearArc() {
  auto net = twoLoads();
  net.timingSense = "positive_unate";
  net.rise.reset();
  net.fall->relatedPin = "RESET_B";
  net.fall->timingType = "clear";
  return net;
}

}  // namespace

// The expected text, each INTERCONNECT worked out from the values above: 0.2320000 - 0.2314564 = 0.0005436 ns, and so on
TEST(SdfWriter, TwoLoadNetAgainstItsExpectedText) {
  auto file = sdf::netDelayFile(twoLoads());
  file.comments = {"from the test"};
  const char* const expected =
      "// from the test\n"
      "(DELAYFILE\n"
      "  (SDFVERSION \"3.0\")\n"
      "  (DESIGN \"top\")\n"
      "  (PROGRAM \"ubtau\")\n"
      "  (VERSION \"1.0\")\n"
      "  (DIVIDER /)\n"
      "  (TIMESCALE 1ns)\n"
      "  (CELL\n"
      "    (CELLTYPE \"sg13g2_dfrbp_1\")\n"
      "    (INSTANCE drv)\n"
      "    (DELAY\n"
      "      (ABSOLUTE\n"
      "        (IOPATH (posedge CLK) Q (0.231456) (0.198765))\n"
      "      )\n"
      "    )\n"
      "  )\n"
      "  (CELL\n"
      "    (CELLTYPE \"top\")\n"
      "    (INSTANCE)\n"
      "    (DELAY\n"
      "      (ABSOLUTE\n"
      "        (INTERCONNECT drv/Q s1/D (0.000544) (0.000235))\n"
      "        (INTERCONNECT drv/Q u1/s2/RESET_B (0.001877) (0.001235))\n"
      "      )\n"
      "    )\n"
      "  )\n"
      ")\n";
  EXPECT_EQ(sdf::sdfText(file), expected);
}

TEST(SdfWriter, MissingEdgeIsTheEmptyValue) {
  auto text = sdf::sdfText(sdf::netDelayFile(clearArc()));
  EXPECT_NE(text.find("(IOPATH (negedge RESET_B) Q () (0.198765))\n"), std::string::npos) << text;
  EXPECT_NE(text.find("(INTERCONNECT drv/Q s1/D () (0.000235))\n"), std::string::npos) << text;
  EXPECT_NE(text.find("(INTERCONNECT drv/Q u1/s2/RESET_B () (0.001235))\n"), std::string::npos) << text;
}

TEST(SdfWriter, TimescaleFollowsTheLibertyUnit) {
  auto net = twoLoads();
  net.timeUnit = 1e-12;
  auto text = sdf::sdfText(sdf::netDelayFile(net));
  EXPECT_NE(text.find("(TIMESCALE 1ps)\n"), std::string::npos) << text;
  EXPECT_NE(text.find("(IOPATH (posedge CLK) Q (231.456400) (198.765400))\n"), std::string::npos) << text;

  EXPECT_EQ(sdf::timescaleText(1e-9), "1ns");
  EXPECT_EQ(sdf::timescaleText(1e-11), "10ps");
  EXPECT_EQ(sdf::timescaleText(1e-10), "100ps");
  EXPECT_EQ(sdf::timescaleText(1e-15), "1fs");
  EXPECT_THROW(sdf::timescaleText(2e-9), sdf::SdfError);
  EXPECT_THROW(sdf::timescaleText(1e-9 * (1 + 1e-6)), sdf::SdfError);
  EXPECT_THROW(sdf::timescaleText(0), sdf::SdfError);
  EXPECT_THROW(sdf::timescaleText(1e3), sdf::SdfError);
}

// A sink that crosses 50% before the driver pin, by a hair, and one exactly with it
TEST(SdfWriter, RefusesNegativeInterconnectAndWritesNothing) {
  auto net = twoLoads();
  net.fall->sinks[1].delay = net.fall->driverDelay - 1e-18;
  std::ostringstream out;
  try {
    sdf::writeSdf(out, sdf::netDelayFile(net));
    ADD_FAILURE() << "a negative INTERCONNECT was written";
  } catch (const sdf::SdfError& error) {
    EXPECT_NE(std::string(error.what()).find("u1/s2/RESET_B"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("below zero"), std::string::npos) << error.what();
  }
  EXPECT_TRUE(out.str().empty());

  net.fall->sinks[1].delay = net.fall->driverDelay;
  EXPECT_NE(sdf::sdfText(sdf::netDelayFile(net)).find("u1/s2/RESET_B (0.001877) (0.000000))"), std::string::npos);
}

TEST(SdfWriter, RefusesNonFiniteValues) {
  for (double bad : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
    auto net = twoLoads();
    net.rise->driverDelay = bad;
    std::ostringstream out;
    EXPECT_THROW(sdf::writeSdf(out, sdf::netDelayFile(net)), sdf::SdfError);
    EXPECT_TRUE(out.str().empty());

    net = twoLoads();
    net.fall->sinks[0].delay = bad;
    try {
      sdf::sdfText(sdf::netDelayFile(net));
      ADD_FAILURE() << "a value of " << bad << " was written";
    } catch (const sdf::SdfError& error) {
      EXPECT_NE(std::string(error.what()).find("s1/D: the fall delay is not a finite number"), std::string::npos)
          << error.what();
    }
  }
}

TEST(SdfWriter, RefusesNamesThatBreakTheFile) {
  auto file = sdf::netDelayFile(twoLoads());
  auto spoiled = file;
  spoiled.design = "";
  EXPECT_THROW(sdf::sdfText(spoiled), sdf::SdfError);
  spoiled = file;
  spoiled.design = "my top";
  EXPECT_THROW(sdf::sdfText(spoiled), sdf::SdfError);
  spoiled = file;
  spoiled.cells[1].interconnects[0].load = "s1(D)";
  EXPECT_THROW(sdf::sdfText(spoiled), sdf::SdfError);
  spoiled = file;
  spoiled.cells[0].cellType = "sg13g2\"dfrbp";
  EXPECT_THROW(sdf::sdfText(spoiled), sdf::SdfError);
  spoiled = file;
  spoiled.cells[1].interconnects.clear();
  EXPECT_THROW(sdf::sdfText(spoiled), sdf::SdfError);
  spoiled = file;
  spoiled.divider = ':';
  EXPECT_THROW(sdf::sdfText(spoiled), sdf::SdfError);
}

TEST(SdfPaths, SpefPinsBecomeSdfPaths) {
  EXPECT_EQ(sdf::sdfPath("drv:Q", ':', '/'), "drv/Q");
  EXPECT_EQ(sdf::sdfPath("core/u1/s2:RESET_B", ':', '/'), "core/u1/s2/RESET_B");
  EXPECT_EQ(sdf::sdfPath("core.u1.s2|RESET_B", '|', '.'), "core/u1/s2/RESET_B");
  EXPECT_EQ(sdf::sdfPath("core/s\\/2:D", ':', '/', '.'), "core.s\\/2.D");
  EXPECT_EQ(sdf::sdfPath("a\\:b:Q", ':', '/'), "a\\:b/Q");
  EXPECT_EQ(sdf::sdfPath("out1", ':', '/'), "out1");
  EXPECT_EQ(sdf::sdfInstance("core.u1:Q", ':', '.'), "core/u1");
  EXPECT_THROW(sdf::sdfInstance("out1", ':', '/'), sdf::SdfError);
}

TEST(SdfPaths, RelatedEdgeFollowsTheArc) {
  using sdf::PortEdge;
  EXPECT_EQ(sdf::relatedEdge("rising_edge", "non_unate", true), PortEdge::posedge);
  EXPECT_EQ(sdf::relatedEdge("rising_edge", "non_unate", false), PortEdge::posedge);
  EXPECT_EQ(sdf::relatedEdge("falling_edge", "non_unate", true), PortEdge::negedge);
  EXPECT_EQ(sdf::relatedEdge("clear", "positive_unate", false), PortEdge::negedge);
  EXPECT_EQ(sdf::relatedEdge("clear", "positive_unate", true), PortEdge::posedge);
  EXPECT_EQ(sdf::relatedEdge("preset", "negative_unate", true), PortEdge::negedge);
  EXPECT_EQ(sdf::relatedEdge("preset", "negative_unate", false), PortEdge::posedge);
  EXPECT_THROW(sdf::relatedEdge("clear", "non_unate", false), sdf::SdfError);
  EXPECT_THROW(sdf::relatedEdge("clear", "", false), sdf::SdfError);
  EXPECT_THROW(sdf::relatedEdge("combinational", "positive_unate", true), sdf::SdfError);
}

TEST(SdfNet, RefusesEdgesThatDisagree) {
  auto net = twoLoads();
  net.fall->sinks[1].pin = "s3:RESET_B";
  EXPECT_THROW(sdf::netDelayFile(net), sdf::SdfError);

  net = twoLoads();
  net.fall->sinks.pop_back();
  EXPECT_THROW(sdf::netDelayFile(net), sdf::SdfError);

  net = twoLoads();
  net.fall->outputPin = "Q_N";
  EXPECT_THROW(sdf::netDelayFile(net), sdf::SdfError);

  net = twoLoads();
  net.driverPin = "drv:Q_N";
  EXPECT_THROW(sdf::netDelayFile(net), sdf::SdfError);

  net = twoLoads();
  net.rise.reset();
  net.fall.reset();
  EXPECT_THROW(sdf::netDelayFile(net), sdf::SdfError);

  // a unate clear arc with both edges would need two edges of RESET_B in one IOPATH
  net = twoLoads();
  net.timingSense = "positive_unate";
  net.rise->timingType = net.fall->timingType = "clear";
  EXPECT_THROW(sdf::netDelayFile(net), sdf::SdfError);
}

// The arc's edges and sense as describeArc reads them from a Liberty
class DescribeArc : public testing::Test {
 protected:
  void SetUp() override {
    char folder[] = "/tmp/ubtau-describe-arc-XXXXXX";
    ASSERT_NE(mkdtemp(folder), nullptr);
    folder_ = folder;
    tree_.net = "n1";
    tree_.pins = {{"drv:Q", "dff", true, false, 0}, {"s1:D", "dff", false, false, 1}};
  }
  void TearDown() override { std::filesystem::remove_all(folder_); }

  // A cell dff whose pin Q holds the timing groups given
  std::string liberty(const std::string& name, const std::string& timing) {
    std::string path = folder_ + "/" + name + ".lib";
    std::ofstream file(path);
    file << "library (" << name << ") {\n  cell (dff) {\n    pin (Q) {\n      direction : output;\n"
         << timing << "    }\n  }\n}\n";
    return path;
  }

  static std::string group(const std::string& related, const std::string& type, const std::string& sense,
                           const std::vector<std::string>& tables) {
    std::string text = "      timing () {\n        related_pin : \"" + related + "\";\n        timing_type : " + type +
                       ";\n";
    if (!sense.empty())
      text += "        timing_sense : " + sense + ";\n";
    for (const auto& table : tables)
      text += "        " + table + " (scalar) { values (\"1\"); }\n";
    return text + "      }\n";
  }

  std::string folder_;
  rctree::RcTree tree_;
};

TEST_F(DescribeArc, EdgesAndSenseOfEachArc) {
  auto path = liberty("both", group("CLK", "rising_edge", "non_unate", {"cell_fall", "cell_rise"}) +
                                  group("RESET_B", "clear", "positive_unate", {"cell_fall"}));
  auto clock = ceff::describeArc(tree_, {path}, "CLK", "Q");
  EXPECT_EQ(clock.cell, "dff");
  ASSERT_EQ(clock.edges.size(), 2u);
  EXPECT_EQ(clock.edges[0], ceff::Edge::rise);
  EXPECT_EQ(clock.edges[1], ceff::Edge::fall);
  EXPECT_EQ(clock.timingType, "rising_edge");
  EXPECT_EQ(clock.timingSense, "non_unate");

  auto clear = ceff::describeArc(tree_, {path}, "RESET_B", "Q");
  ASSERT_EQ(clear.edges.size(), 1u);
  EXPECT_EQ(clear.edges[0], ceff::Edge::fall);
  EXPECT_EQ(clear.timingType, "clear");
  EXPECT_EQ(clear.timingSense, "positive_unate");

  // the edges in two groups, the fall first
  auto split = liberty("split", group("CLK", "rising_edge", "non_unate", {"cell_fall"}) +
                                    group("CLK", "rising_edge", "non_unate", {"cell_rise"}));
  auto edges = ceff::describeArc(tree_, {split}, "CLK", "Q").edges;
  ASSERT_EQ(edges.size(), 2u);
  EXPECT_EQ(edges[0], ceff::Edge::rise);
  EXPECT_EQ(edges[1], ceff::Edge::fall);
}

TEST_F(DescribeArc, RefusesArcsItCannotName) {
  auto twice = liberty("twice", group("CLK", "rising_edge", "non_unate", {"cell_fall", "cell_rise"}) +
                                    group("CLK", "rising_edge", "non_unate", {"cell_fall"}));
  auto senses = liberty("senses", group("RESET_B", "clear", "positive_unate", {"cell_fall"}) +
                                      group("RESET_B", "clear", "negative_unate", {"cell_rise"}));
  auto good = liberty("good", group("CLK", "rising_edge", "non_unate", {"cell_rise", "cell_fall"}));
  auto refusal = [&](const std::string& path, const std::string& related) {
    try {
      ceff::describeArc(tree_, {path}, related, "Q");
    } catch (const liberty::LibertyError& error) {
      return std::string(error.what());
    }
    return std::string("accepted");
  };
  EXPECT_NE(refusal(twice, "CLK").find("a second timing group with cell_fall"), std::string::npos);
  EXPECT_NE(refusal(senses, "RESET_B").find("clear negative_unate here and clear positive_unate"), std::string::npos)
      << refusal(senses, "RESET_B");
  EXPECT_NE(refusal(good, "D").find("dff D to Q: no timing group with cell_rise or cell_fall"), std::string::npos);
  EXPECT_THROW(ceff::describeArc(tree_, {good}, "CLK", "Q_N"), std::invalid_argument);
  EXPECT_THROW(ceff::describeArc(tree_, {good, good}, "CLK", "Q"), std::invalid_argument);
  EXPECT_THROW(ceff::describeArc(tree_, {folder_ + "/none.lib"}, "CLK", "Q"), std::exception);

  auto other = tree_;
  other.pins[0].cell = "latch";
  EXPECT_THROW(ceff::describeArc(other, {good}, "CLK", "Q"), std::invalid_argument);
  other = tree_;
  other.pins[0].driver = false;
  EXPECT_THROW(ceff::describeArc(other, {good}, "CLK", "Q"), std::invalid_argument);
}
