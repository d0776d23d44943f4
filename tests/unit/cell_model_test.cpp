#include <gtest/gtest.h>

#include <cstdlib>

#include "charact/cell_model.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "charact/logic.h"
#include "liberty/liberty.h"

using namespace ubtau::charact;
using namespace ubtau::spice;

TEST(LogicFunction, LibertyOperators) {
  LogicFunction function("(SCE*SCD)+(!SCE*D)");
  EXPECT_EQ(function.variables().size(), 3u);
  EXPECT_TRUE(function.evaluate({{"SCE", true}, {"SCD", true}, {"D", false}}));
  EXPECT_FALSE(function.evaluate({{"SCE", true}, {"SCD", false}, {"D", true}}));
  EXPECT_TRUE(function.evaluate({{"SCE", false}, {"SCD", false}, {"D", true}}));
  LogicFunction blanks("A B' | C ^ 1");
  EXPECT_TRUE(blanks.evaluate({{"A", true}, {"B", false}, {"C", true}}));
  EXPECT_FALSE(blanks.evaluate({{"A", false}, {"B", false}, {"C", true}}));
}

TEST(LogicFunction, GarbledFunctionFails) {
  EXPECT_THROW(LogicFunction("A & (B"), std::runtime_error);
  EXPECT_THROW(LogicFunction("A &"), std::runtime_error);
  EXPECT_THROW(LogicFunction("A # B"), std::runtime_error);
}

TEST(FlipFlopModel, ReadsTheTemplate) {
  auto library = ubtau::liberty::readLibertyFile(std::string(UBTAU_SOURCE_DIR) + "/cells/sg13g2_dfrbp_1.lib");
  FlipFlopModel model(*library.child("cell", "sg13g2_dfrbp_1"));
  EXPECT_EQ(model.clock(), "CLK");
  ASSERT_EQ(model.dataPins().size(), 1u);
  EXPECT_EQ(model.dataPins()[0], "D");
  ASSERT_EQ(model.asyncPins().size(), 1u);
  EXPECT_EQ(model.asyncPins()[0].name, "RESET_B");
  EXPECT_FALSE(model.asyncPins()[0].activeLevel);
  EXPECT_FALSE(model.asyncPins()[0].forcedState);
  ASSERT_EQ(model.outputs().size(), 2u);
  EXPECT_FALSE(model.outputs()[0].inverted);
  EXPECT_TRUE(model.outputs()[1].inverted);
  EXPECT_EQ(model.assignmentsFor(true), (std::vector<std::vector<bool>>{{true}}));
  EXPECT_EQ(model.sensitisingFor("D").size(), 1u);
}

TEST(FlipFlopModel, ScanMuxSidesAreSensitising) {
  auto library = ubtau::liberty::readLibertyText(R"lib(library (x) { cell (scan) {
    ff (IQ, IQN) { next_state : "(SCE*SCD)+(!SCE*D)"; clocked_on : "CLK"; }
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; } pin (D) { direction : input; }
    pin (SCD) { direction : input; } pin (SCE) { direction : input; } } })lib");
  FlipFlopModel model(*library.child("cell"));
  // D decides next_state only with SCE low, SCD either way
  EXPECT_EQ(model.sensitisingFor("D").size(), 2u);
  EXPECT_EQ(model.sensitisingFor("SCE").size(), 1u);
}

TEST(FlipFlopModel, LatchIsRefusedForNow) {
  auto library = ubtau::liberty::readLibertyText(R"lib(library (x) { cell (latch) {
    latch (IQ, IQN) { data_in : "D"; enable : "GATE"; }
    pin (Q) { direction : output; function : "IQ"; } } })lib");
  EXPECT_THROW(FlipFlopModel(*library.child("cell")), ubtau::liberty::LibertyError);
}

TEST(Kit, WrongKitNameFailsCleanly) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT must be set for this test";
  try {
    locateKit(root, "nokit");
    FAIL() << "nokit was accepted";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("kit nokit not found"), std::string::npos) << error.what();
  }
  EXPECT_THROW(locateKit("", "ihp-sg13g2"), std::runtime_error);
}

TEST(Kit, CornerTable) {
  EXPECT_EQ(findCorner("ss").modelSection, "mos_ss");
  EXPECT_DOUBLE_EQ(findCorner("ff").vdd, 1.32);
  EXPECT_DOUBLE_EQ(findCorner("ss").temperature, 125);
  EXPECT_THROW(findCorner("nokit"), std::runtime_error);
}

TEST(Kit, NetlistPortsAndArea) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr);
  auto kit = locateKit(root, "ihp-sg13g2");
  EXPECT_EQ(subcircuitPorts(kit.netlist, "sg13g2_dfrbp_1"),
            (std::vector<std::string>{"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}));
  EXPECT_NEAR(lefArea(kit.lef, "sg13g2_dfrbp_1"), 13.92 * 3.78, 1e-9);
  EXPECT_THROW(subcircuitPorts(kit.netlist, "nokit_cell"), std::runtime_error);
}

TEST(DeckTemplate, RepeatsAndRefusesHalfFilledDecks) {
  auto path = std::string(UBTAU_SOURCE_DIR) + "/decks/ff_clock_to_output.sp";
  DeckTemplate deck(path);
  DeckTemplate::Values values{{"cell", "c"}, {"corner", "tt"}, {"model_library", "m.lib"}, {"models", "mos_tt"},
                              {"netlist", "n.sp"}, {"temperature", "25"}, {"options", "reltol=1e-4"},
                              {"vdd", "1.2"}, {"input_threshold", "0.5"}, {"output_threshold", "0.5"},
                              {"slew_lower", "0.2"}, {"slew_upper", "0.8"}, {"clock", "CLK"},
                              {"held", ""}, {"instances", ""}, {"stage_probes", ""}};
  auto text = deck.expand(values, {{"out", {"Q", "Q_N"}}, {"data", {"D"}}});
  EXPECT_NE(text.find("delay_Q_a"), std::string::npos);
  EXPECT_NE(text.find("slew_Q_N_b"), std::string::npos);
  EXPECT_EQ(text.find("{{"), std::string::npos);
  values.erase("clock");
  EXPECT_THROW(deck.expand(values, {{"out", {"Q"}}, {"data", {"D"}}}), std::runtime_error);
  EXPECT_THROW(DeckTemplate(std::string(UBTAU_SOURCE_DIR) + "/decks/nokit.sp"), std::runtime_error);
}
