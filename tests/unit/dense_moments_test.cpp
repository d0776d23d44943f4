#include <gtest/gtest.h>

#include <cmath>

#include "moments/dense_moments.h"
#include "moments/moments.h"
#include "sample_trees.h"

using ubtau::moments::computeDenseMoments;
using ubtau::moments::computeMoments;
using ubtau::moments::figuresAt;
using ubtau::moments::Moments;
using ubtau::rctree::RcTree;
using ubtau::samples::chain;
using ubtau::samples::closeTo;
using ubtau::samples::randomTree;
using ubtau::samples::rootOnly;
using ubtau::samples::star;

namespace {

constexpr double kSolve = 1e-9;

// mu3 of the dense moments through the time moments t^q = (-1)^q q! m_q
double denseMu3(const Moments& dense, int node) {
  const double t1 = -dense.m1[node];
  const double t2 = 2 * dense.m2[node];
  const double t3 = -6 * dense.m3[node];
  return t3 - 3 * t1 * t2 + 2 * t1 * t1 * t1;
}

void expectSameMoments(const RcTree& tree) {
  const Moments passes = computeMoments(tree);
  const Moments dense = computeDenseMoments(tree);
  ASSERT_EQ(dense.m1.size(), passes.m1.size());

  for (int node = 0; node < tree.size(); ++node) {
    SCOPED_TRACE("node " + std::to_string(node));
    EXPECT_TRUE(closeTo(passes.m1[node], dense.m1[node], kSolve));
    EXPECT_TRUE(closeTo(passes.m2[node], dense.m2[node], kSolve));
    EXPECT_TRUE(closeTo(passes.m3[node], dense.m3[node], kSolve));
    EXPECT_TRUE(closeTo(figuresAt(passes, node).mu3, denseMu3(dense, node), kSolve));
  }

  EXPECT_TRUE(closeTo(passes.y1, dense.y1, kSolve));
  EXPECT_TRUE(closeTo(passes.y2, dense.y2, kSolve));
  EXPECT_TRUE(closeTo(passes.y3, dense.y3, kSolve));
}

}  // namespace

TEST(DenseMoments, RandomTree) {
  const RcTree tree = randomTree(50, 0x5eed);
  ASSERT_EQ(tree.size(), 50);
  expectSameMoments(tree);
}

TEST(DenseMoments, Chain) {
  expectSameMoments(chain(40, 150, 2e-15));
}

TEST(DenseMoments, Star) {
  expectSameMoments(star(24, 90, 1.5e-15));
}

TEST(DenseMoments, RootAlone) {
  const Moments dense = computeDenseMoments(rootOnly(3e-15));
  ASSERT_EQ(dense.m1.size(), 1u);
  EXPECT_EQ(dense.m1[0], 0.0);
  EXPECT_EQ(dense.y1, 3e-15);
  EXPECT_EQ(dense.y2, 0.0);
  EXPECT_EQ(computeMoments(rootOnly(3e-15)).y1, 3e-15);
}
