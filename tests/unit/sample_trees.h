// RC trees and a relative comparison shared by the moment and sink timing tests
#pragma once

#include <gtest/gtest.h>

#include <cmath>
#include <cstdint>
#include <random>
#include <string>
#include <vector>

#include "rctree/rctree.h"

namespace ubtau::samples {

// A driver pin and one sink behind a resistor, with a pin each
inline rctree::RcTree oneSink(double near, double resistance, double far) {
  rctree::RcTree tree;
  tree.net = "hand";
  tree.name = {"drv:Q", "s1:D"};
  tree.parent = {-1, 0};
  tree.resistance = {0, resistance};
  tree.capacitance = {near, far};
  tree.pins = {{"drv:Q", "cell", true, false, 0}, {"s1:D", "cell", false, false, 1}};
  return tree;
}

inline rctree::RcTree rootOnly(double capacitance = 0) {
  rctree::RcTree tree;
  tree.net = "sample";
  tree.name.push_back("driver");
  tree.parent.push_back(-1);
  tree.resistance.push_back(0.0);
  tree.capacitance.push_back(capacitance);
  return tree;
}

// Appends a node; callers keep preorder
inline int addNode(rctree::RcTree& tree, int parent, double ohms, double farads) {
  const int node = tree.size();
  tree.name.push_back("n" + std::to_string(node));
  tree.parent.push_back(parent);
  tree.resistance.push_back(ohms);
  tree.capacitance.push_back(farads);
  return node;
}

inline rctree::RcTree chain(int stages, double ohms, double farads) {
  rctree::RcTree tree = rootOnly();
  for (int k = 0; k < stages; ++k)
    addNode(tree, k, ohms * (1 + 0.1 * (k % 3)), farads * (1 + 0.5 * (k % 2)));
  return tree;
}

// One hub behind a trunk resistor, spokes of different lengths
inline rctree::RcTree star(int spokes, double ohms, double farads) {
  rctree::RcTree tree = rootOnly(farads);
  const int hub = addNode(tree, 0, ohms, farads);
  for (int k = 0; k < spokes; ++k)
    addNode(tree, hub, ohms * (k + 1), farads * (1 + k % 4));
  return tree;
}

// Each new node hangs on some node of the path from the root to the node
// before it, which keeps the arrays in preorder.
inline rctree::RcTree randomTree(int nodes, std::uint64_t seed) {
  std::mt19937_64 generator(seed);
  std::uniform_real_distribution<double> ohms(10.0, 2000.0);
  std::uniform_real_distribution<double> farads(0.1e-15, 20e-15);
  rctree::RcTree tree = rootOnly(farads(generator));
  std::vector<int> path{0};
  for (int i = 1; i < nodes; ++i) {
    std::uniform_int_distribution<size_t> depth(0, path.size() - 1);
    path.resize(depth(generator) + 1);
    addNode(tree, path.back(), ohms(generator), farads(generator));
    path.push_back(i);
  }
  return tree;
}

inline ::testing::AssertionResult closeTo(double actual, double expected, double relative) {
  const double allowed = relative * std::fabs(expected);
  if (std::fabs(actual - expected) <= allowed)
    return ::testing::AssertionSuccess();
  return ::testing::AssertionFailure() << actual << " is not within " << relative << " relative of " << expected;
}

}  // namespace ubtau::samples
