#include <gtest/gtest.h>

#include <sstream>

#include "sim/deck.h"
#include "sim/network.h"

using namespace ubtau::sim;

namespace {

// The refusal names the deck and the line that holds the marker "$ here"
void expectRefusedAt(const std::string& text, const std::string& words) {
  int marked = 0, line = 0;
  std::istringstream lines(text);
  std::string row;
  while (std::getline(lines, row)) {
    ++line;
    if (row.find("$ here") != std::string::npos)
      marked = line;
  }
  ASSERT_GT(marked, 0) << "no marker in the deck";
  try {
    buildNetwork(parseDeck(text, "tree.sp"));
    FAIL() << "accepted, expected: " << words;
  } catch (const DeckError& error) {
    std::string message = error.what();
    EXPECT_EQ(message.rfind("tree.sp:" + std::to_string(marked) + ": ", 0), 0u) << message;
    EXPECT_NE(message.find(words), std::string::npos) << message;
  }
}

}  // namespace

TEST(Network, TreeInPreorderFromTheDrivenNode) {
  auto network = buildNetwork(parseDeck("* tree\n"
                                        "vin in 0 pwl(0 0 10p 1)\n"
                                        "r1 in a 10\n"
                                        "r2 a b 20\n"
                                        "r3 a c 30\n"
                                        "c1 a 0 1f\n"
                                        "c2 b 0 2f\n"
                                        "c3 0 c 3f\n"
                                        "c4 c 0 1f\n"
                                        "r4 c 0 1k\n"
                                        ".tran 1p 1n\n"
                                        ".end\n",
                                        "tree.sp"));
  ASSERT_EQ(network.size(), 4);
  EXPECT_EQ(network.name, (std::vector<std::string>{"in", "a", "b", "c"}));
  EXPECT_EQ(network.parent, (std::vector<int>{-1, 0, 1, 1}));
  EXPECT_DOUBLE_EQ(network.conductance[3], 1.0 / 30);
  EXPECT_DOUBLE_EQ(network.capacitance[3], 4e-15);
  EXPECT_DOUBLE_EQ(network.shunt[3], 1e-3);
  EXPECT_EQ(network.sourceName, "vin");
}

TEST(Network, SourceWithGroundOnItsPositiveEndDrivesTheOtherEndInverted) {
  auto network = buildNetwork(parseDeck("* inverted\nvin 0 in pwl(0 0 10p 1)\nr1 in a 10\nc1 a 0 1f\n.tran 1p 1n\n.end\n",
                                        "tree.sp"));
  EXPECT_DOUBLE_EQ(network.input.at(20e-12), -1.0);
}

TEST(Network, NoSourceIsRefused) {
  expectRefusedAt("* none\nr1 in a 10\nc1 a 0 1f\n.tran 1p 1n\n.end $ here\n", "no voltage source");
}

TEST(Network, SecondSourceIsRefused) {
  expectRefusedAt("* two\nvin in 0 1\nv2 b 0 1 $ here\nr1 in a 10\nr2 a b 10\nc1 a 0 1f\n.tran 1p 1n\n.end\n",
                  "second source");
}

TEST(Network, FloatingSourceIsRefused) {
  expectRefusedAt("* floating\nvin in a 1 $ here\nr1 in b 10\nc1 b 0 1f\n.tran 1p 1n\n.end\n", "one end must be ground");
}

TEST(Network, SourceOnGroundAtBothEndsIsRefused) {
  expectRefusedAt("* shorted\nvin 0 gnd 1 $ here\nr1 a b 10\nc1 b 0 1f\n.tran 1p 1n\n.end\n", "both terminals on node 0");
}

TEST(Network, SourceAcrossCapacitorOnlyNodeIsRefused) {
  expectRefusedAt("* cap only\nvin in 0 pwl(0 0 10p 1) $ here\nc1 in 0 1f\n.tran 1p 1n\n.end\n", "only capacitors");
}

TEST(Network, CouplingCapacitorIsRefused) {
  expectRefusedAt("* coupling\nvin in 0 pwl(0 0 10p 1)\nr1 in a 10\nr2 a b 10\nc1 a b 1f $ here\n.tran 1p 1n\n.end\n",
                  "couples a and b");
}

TEST(Network, LoopOfResistorsIsRefused) {
  expectRefusedAt("* loop\nvin in 0 pwl(0 0 10p 1)\nr1 in a 10\nr2 a b 10\nr3 b in 10 $ here\nc1 a 0 1f\n"
                  ".tran 1p 1n\n.end\n",
                  "loop of resistors");
}

TEST(Network, ParallelResistorsAreALoop) {
  expectRefusedAt("* parallel\nvin in 0 pwl(0 0 10p 1)\nr1 in a 10\nr2 in a 10 $ here\nc1 a 0 1f\n.tran 1p 1n\n.end\n",
                  "loop of resistors");
}

TEST(Network, NodeWithNoDcPathIsRefused) {
  expectRefusedAt("* floating node\nvin in 0 pwl(0 0 10p 1)\nr1 in a 10\nc1 a 0 1f\nc2 b 0 1f $ here\nr2 b d 5\n"
                  ".tran 1p 1n\n.end\n",
                  "node b has no DC path");
}

TEST(Network, IslandTiedToGroundIsRefused) {
  expectRefusedAt("* island\nvin in 0 pwl(0 0 10p 1)\nr1 in a 10\nc1 a 0 1f\nr2 b 0 1k $ here\n.tran 1p 1n\n.end\n",
                  "node b is not connected to the input vin");
}

TEST(TreeSolverDc, ShuntDividesTheInput) {
  auto network = buildNetwork(parseDeck("* divider\nvin in 0 1\nr1 in a 30\nr2 a 0 70\nc1 a 0 1f\n.tran 1p 1n\n.end\n",
                                        "tree.sp"));
  TreeSolver solver(network);
  std::vector<double> zeros(network.size(), 0.0), rhs(network.size(), 0.0), x(network.size(), 0.0);
  x[0] = 1.0;
  solver.solve(zeros, rhs, x);
  EXPECT_NEAR(x[1], 0.7, 1e-15);
}
