// Impulse-response moments of every node, and the delay bounds they give
#pragma once

#include <vector>

#include "rctree/rctree.h"

namespace ubtau::moments {

// m_q = (-1)^q / q! times the integral of t^q h(t), so m1 = -T_D. SI units.
struct Moments {
  std::vector<double> m1, m2, m3;
  double y1 = 0, y2 = 0, y3 = 0;  // driving-point admittance moments at the root
};

// Two O(N) passes a moment order: the downstream charge going up, the
// moment coming down
Moments computeMoments(const rctree::RcTree& tree);

// Per-node figures derived from the moments
struct NodeFigures {
  double elmore = 0;        // T_D = -m1
  double mu2 = 0;           // 2 m2 - m1^2
  double mu3 = 0;           // -6 m3 + 6 m1 m2 - 2 m1^3
  double sigma = 0;         // sqrt(mu2), 0 where mu2 rounds below 0
  double skew = 0;          // mu3 / mu2^1.5, 0 where mu2 is 0
  double lowerBound = 0;    // max(T_D - sigma, 0)
  double ln2Estimate = 0;   // ln 2 T_D
};

NodeFigures figuresAt(const Moments& moments, int node);
std::vector<NodeFigures> figures(const Moments& moments);

// Central moments add under convolution: the response at a node is the
// parent's response convolved with the stage from the parent to the node
struct Additivity {
  double mu2 = 0, mu3 = 0;              // at the node
  double stagedMu2 = 0, stagedMu3 = 0;  // the parent's plus the stage's
};

Additivity additivityAt(const rctree::RcTree& tree, const Moments& moments, int node);

}  // namespace ubtau::moments
