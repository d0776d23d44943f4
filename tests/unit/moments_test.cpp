#include <gtest/gtest.h>

#include <cmath>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "moments/moments.h"
#include "sample_trees.h"

using ubtau::moments::additivityAt;
using ubtau::moments::computeMoments;
using ubtau::moments::figures;
using ubtau::moments::figuresAt;
using ubtau::moments::Moments;
using ubtau::moments::NodeFigures;
using ubtau::rctree::RcTree;
using ubtau::samples::addNode;
using ubtau::samples::chain;
using ubtau::samples::closeTo;
using ubtau::samples::randomTree;
using ubtau::samples::rootOnly;
using ubtau::samples::star;

namespace {

constexpr double kHand = 1e-12;

// Expected figures from the time moments t, t^2, t^3 of h(t) (t^q = (-1)^q q! m_q)
// rather than from the m_q forms of mu2 and mu3
void expectFigures(const NodeFigures& actual, double elmore, double m2, double m3) {
  const double t2 = 2 * m2;
  const double t3 = -6 * m3;
  const double mu2 = t2 - elmore * elmore;
  const double mu3 = t3 - 3 * elmore * t2 + 2 * elmore * elmore * elmore;
  const double sigma = std::sqrt(mu2);

  EXPECT_TRUE(closeTo(actual.elmore, elmore, kHand));
  EXPECT_TRUE(closeTo(actual.mu2, mu2, kHand));
  EXPECT_TRUE(closeTo(actual.mu3, mu3, kHand));
  EXPECT_TRUE(closeTo(actual.sigma, sigma, kHand));
  EXPECT_TRUE(closeTo(actual.skew, mu3 / (sigma * sigma * sigma), kHand));
  EXPECT_TRUE(closeTo(actual.ln2Estimate, 0.69314718055994531 * elmore, kHand));
  if (elmore > sigma)
    EXPECT_TRUE(closeTo(actual.lowerBound, elmore - sigma, kHand));
  else
    EXPECT_EQ(actual.lowerBound, 0.0);
}

void expectRootFigures(const NodeFigures& root) {
  EXPECT_EQ(root.elmore, 0.0);
  EXPECT_EQ(root.mu2, 0.0);
  EXPECT_EQ(root.mu3, 0.0);
  EXPECT_EQ(root.sigma, 0.0);
  EXPECT_EQ(root.skew, 0.0);
  EXPECT_EQ(root.lowerBound, 0.0);
  EXPECT_EQ(root.ln2Estimate, 0.0);
}

// root -r1- n1 (c1) -r2- n2 (c2)
struct HandChain {
  double r1 = 100, c1 = 1e-15, r2 = 200, c2 = 2e-15;
  RcTree tree() const {
    RcTree result = rootOnly();
    addNode(result, 0, r1, c1);
    addNode(result, 1, r2, c2);
    return result;
  }
};

// root (c0) -ra- a (ca), then a -rb- b (cb) and a -rc- c (cc)
struct HandBranches {
  double c0 = 0.5e-15, ra = 50, ca = 1e-15, rb = 300, cb = 3e-15, rc = 100, cc = 0.5e-15;
  RcTree tree() const {
    RcTree result = rootOnly(c0);
    const int a = addNode(result, 0, ra, ca);
    addNode(result, a, rb, cb);
    addNode(result, a, rc, cc);
    return result;
  }
};

}  // namespace

TEST(HandMoments, Chain) {
  const HandChain hand;
  const double r1 = hand.r1, c1 = hand.c1, r2 = hand.r2, c2 = hand.c2;

  // T_D: 100 (1f + 2f) = 0.3 ps, 0.3 ps + 200 2f = 0.7 ps
  const double elmore1 = r1 * (c1 + c2);
  const double elmore2 = r1 * (c1 + c2) + r2 * c2;

  // m2: 100 (1f 0.3p + 2f 0.7p) = 1.7e-25, 1.7e-25 + 200 2f 0.7p = 4.5e-25
  const double m2n1 = r1 * (c1 * elmore1 + c2 * elmore2);
  const double m2n2 = m2n1 + r2 * c2 * elmore2;

  // m3: -100 (1f 1.7e-25 + 2f 4.5e-25) = -1.07e-37, -1.07e-37 - 200 2f 4.5e-25 = -2.87e-37
  const double m3n1 = -r1 * (c1 * m2n1 + c2 * m2n2);
  const double m3n2 = m3n1 - r2 * c2 * m2n2;

  const Moments moments = computeMoments(hand.tree());
  ASSERT_EQ(moments.m1.size(), 3u);
  EXPECT_EQ(moments.m1[0], 0.0);
  EXPECT_EQ(moments.m2[0], 0.0);
  EXPECT_EQ(moments.m3[0], 0.0);
  EXPECT_TRUE(closeTo(moments.m1[1], -elmore1, kHand));
  EXPECT_TRUE(closeTo(moments.m1[2], -elmore2, kHand));
  EXPECT_TRUE(closeTo(moments.m2[1], m2n1, kHand));
  EXPECT_TRUE(closeTo(moments.m2[2], m2n2, kHand));
  EXPECT_TRUE(closeTo(moments.m3[1], m3n1, kHand));
  EXPECT_TRUE(closeTo(moments.m3[2], m3n2, kHand));
  EXPECT_TRUE(closeTo(moments.m2[2], 4.5e-25, kHand));
  EXPECT_TRUE(closeTo(moments.m3[2], -2.87e-37, kHand));

  // admittance: 3 fF, -(1f 0.3p + 2f 0.7p), 1f 1.7e-25 + 2f 4.5e-25
  EXPECT_TRUE(closeTo(moments.y1, c1 + c2, kHand));
  EXPECT_TRUE(closeTo(moments.y2, -(c1 * elmore1 + c2 * elmore2), kHand));
  EXPECT_TRUE(closeTo(moments.y3, c1 * m2n1 + c2 * m2n2, kHand));

  const auto all = figures(moments);
  expectRootFigures(all[0]);
  {
    SCOPED_TRACE("n1");
    expectFigures(all[1], elmore1, m2n1, m3n1);
  }
  {
    SCOPED_TRACE("n2");
    expectFigures(all[2], elmore2, m2n2, m3n2);
  }

  // sigma 0.5 ps clips the bound at n1; sqrt(4.1e-25) = 0.64 ps leaves 0.06 ps at n2
  EXPECT_EQ(all[1].lowerBound, 0.0);
  EXPECT_TRUE(closeTo(all[2].lowerBound, 0.7e-12 - std::sqrt(4.1e-25), 1e-11));

  // n1 is the near node of the paper's pi model, eq. 20 and 21
  const double mu2Pi = r1 * r1 * (c1 * c1 + c2 * c2) + 2 * r1 * r1 * c1 * c2 + 2 * r1 * r2 * c2 * c2;
  const double mu3Pi = 6 * r1 * r2 * c2 * c2 * (r1 * (c1 + c2) + r2 * c2) + 2 * std::pow(r1 * (c1 + c2), 3);
  EXPECT_TRUE(closeTo(all[1].mu2, mu2Pi, kHand));
  EXPECT_TRUE(closeTo(all[1].mu3, mu3Pi, kHand));
}

TEST(HandMoments, TwoBranches) {
  const HandBranches hand;
  const double c0 = hand.c0, ra = hand.ra, ca = hand.ca, rb = hand.rb, cb = hand.cb, rc = hand.rc, cc = hand.cc;

  // T_D: b and c share only ra with the rest of the tree
  // a: 50 4.5f = 0.225 ps; b: 0.225 ps + 300 3f = 1.125 ps; c: 0.225 ps + 100 0.5f = 0.275 ps
  const double elmoreA = ra * (ca + cb + cc);
  const double elmoreB = ra * (ca + cb + cc) + rb * cb;
  const double elmoreC = ra * (ca + cb + cc) + rc * cc;

  // m2: 50 (1f 0.225p + 3f 1.125p + 0.5f 0.275p) = 1.86875e-25,
  // b: + 300 3f 1.125p = 1.199375e-24, c: + 100 0.5f 0.275p = 2.00625e-25
  const double m2a = ra * (ca * elmoreA + cb * elmoreB + cc * elmoreC);
  const double m2b = m2a + rb * cb * elmoreB;
  const double m2c = m2a + rc * cc * elmoreC;

  // m3: -50 (1f m2a + 3f m2b + 0.5f m2c), then b: - 300 3f m2b, c: - 100 0.5f m2c
  const double m3a = -ra * (ca * m2a + cb * m2b + cc * m2c);
  const double m3b = m3a - rb * cb * m2b;
  const double m3c = m3a - rc * cc * m2c;

  const Moments moments = computeMoments(hand.tree());
  ASSERT_EQ(moments.m1.size(), 4u);
  EXPECT_TRUE(closeTo(moments.m1[1], -elmoreA, kHand));
  EXPECT_TRUE(closeTo(moments.m1[2], -elmoreB, kHand));
  EXPECT_TRUE(closeTo(moments.m1[3], -elmoreC, kHand));
  EXPECT_TRUE(closeTo(moments.m1[3], -0.275e-12, kHand));
  EXPECT_TRUE(closeTo(moments.m2[1], m2a, kHand));
  EXPECT_TRUE(closeTo(moments.m2[2], m2b, kHand));
  EXPECT_TRUE(closeTo(moments.m2[3], m2c, kHand));
  EXPECT_TRUE(closeTo(moments.m2[2], 1.199375e-24, kHand));
  EXPECT_TRUE(closeTo(moments.m3[1], m3a, kHand));
  EXPECT_TRUE(closeTo(moments.m3[2], m3b, kHand));
  EXPECT_TRUE(closeTo(moments.m3[3], m3c, kHand));

  // admittance: the root's own 0.5 fF counts in y1 only
  EXPECT_TRUE(closeTo(moments.y1, c0 + ca + cb + cc, kHand));
  EXPECT_TRUE(closeTo(moments.y1, 5e-15, kHand));
  EXPECT_TRUE(closeTo(moments.y2, -(ca * elmoreA + cb * elmoreB + cc * elmoreC), kHand));
  EXPECT_TRUE(closeTo(moments.y3, ca * m2a + cb * m2b + cc * m2c, kHand));

  const auto all = figures(moments);
  expectRootFigures(all[0]);
  {
    SCOPED_TRACE("a");
    expectFigures(all[1], elmoreA, m2a, m3a);
  }
  {
    SCOPED_TRACE("b");
    expectFigures(all[2], elmoreB, m2b, m3b);
  }
  {
    SCOPED_TRACE("c");
    expectFigures(all[3], elmoreC, m2c, m3c);
  }

  // sqrt(1.133125e-24) = 1.0645 ps is under T_D at b; sqrt(3.25625e-25) = 0.57 ps is over it at c
  EXPECT_GT(all[2].lowerBound, 0.0);
  EXPECT_EQ(all[3].lowerBound, 0.0);
}

TEST(Additivity, StageAddsToParent) {
  std::vector<RcTree> trees{HandChain().tree(), HandBranches().tree(), randomTree(50, 7), star(6, 150, 2e-15)};
  for (const auto& tree : trees) {
    const Moments moments = computeMoments(tree);
    for (int node = 1; node < tree.size(); ++node) {
      SCOPED_TRACE("node " + std::to_string(node) + " of " + std::to_string(tree.size()));
      const auto sides = additivityAt(tree, moments, node);
      const double m1 = moments.m1[node];
      EXPECT_NEAR(sides.stagedMu2, sides.mu2, 1e-9 * m1 * m1);
      EXPECT_NEAR(sides.stagedMu3, sides.mu3, 1e-9 * std::fabs(m1 * m1 * m1));
    }
  }
}

TEST(Additivity, HandChainStageIsOnePole) {
  const HandChain hand;
  const RcTree tree = hand.tree();
  const auto sides = additivityAt(tree, computeMoments(tree), 2);

  // r2 c2 alone: mu2 = (r2 c2)^2, mu3 = 2 (r2 c2)^3
  const double tau = hand.r2 * hand.c2;
  const NodeFigures parent = figuresAt(computeMoments(tree), 1);
  EXPECT_TRUE(closeTo(sides.stagedMu2 - parent.mu2, tau * tau, 1e-9));
  EXPECT_TRUE(closeTo(sides.stagedMu3 - parent.mu3, 2 * tau * tau * tau, 1e-9));
}

TEST(FigureEdges, ZeroSpreadGivesZeroSigmaAndSkew) {
  // the root, and a node with no capacitance on its path
  RcTree tree = rootOnly(1e-15);
  const int bare = addNode(tree, 0, 100, 0.0);
  addNode(tree, 0, 100, 1e-15);
  const Moments moments = computeMoments(tree);

  for (int node : {0, bare}) {
    const NodeFigures f = figuresAt(moments, node);
    EXPECT_EQ(f.mu2, 0.0);
    EXPECT_EQ(f.sigma, 0.0);
    EXPECT_EQ(f.skew, 0.0);
    EXPECT_EQ(f.lowerBound, 0.0);
  }
}

TEST(FigureEdges, NegativeRoundingGivesZeroSigma) {
  Moments moments;
  const double m1 = -1e-12;
  moments.m1 = {0.0, m1};
  moments.m2 = {0.0, std::nextafter(0.5 * m1 * m1, 0.0)};
  moments.m3 = {0.0, -1e-37};

  const NodeFigures f = figuresAt(moments, 1);
  ASSERT_LT(f.mu2, 0.0);
  EXPECT_EQ(f.sigma, 0.0);
  EXPECT_EQ(f.skew, 0.0);
  EXPECT_EQ(f.lowerBound, 1e-12);
  EXPECT_FALSE(std::isnan(f.sigma) || std::isnan(f.skew) || std::isnan(f.lowerBound));
}

TEST(FigureEdges, RefusesParentAfterChild) {
  RcTree tree = rootOnly();
  addNode(tree, 0, 100, 1e-15);
  tree.parent[1] = 1;
  EXPECT_THROW(computeMoments(tree), std::invalid_argument);
}

TEST(NonNegativity, CentralMomentsOnGeneratedTrees) {
  std::vector<RcTree> trees{chain(60, 80, 1.5e-15), star(20, 120, 1e-15)};
  for (std::uint64_t seed = 1; seed <= 5; ++seed)
    trees.push_back(randomTree(50, seed));

  for (const auto& tree : trees) {
    const Moments moments = computeMoments(tree);
    const auto all = figures(moments);
    for (int node = 0; node < tree.size(); ++node) {
      SCOPED_TRACE("node " + std::to_string(node));
      const double m1 = moments.m1[node];
      EXPECT_GE(all[node].mu2, -1e-12 * m1 * m1);
      EXPECT_GE(all[node].mu3, -1e-12 * std::fabs(m1 * m1 * m1));
      EXPECT_LE(all[node].lowerBound, all[node].elmore);
      EXPECT_LE(all[node].ln2Estimate, all[node].elmore);
    }
  }
}
