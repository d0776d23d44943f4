#include "moments/moments.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace ubtau::moments {

namespace {

// One order: the charge C_j m_{k-1}(j) summed up each subtree, then the drop
// R(i) S(i) taken down from the root
std::vector<double> nextMoment(const rctree::RcTree& tree, const std::vector<double>& previous) {
  const int n = tree.size();
  std::vector<double> charge(n);
  for (int i = 0; i < n; ++i)
    charge[i] = tree.capacitance[i] * previous[i];
  for (int i = n - 1; i > 0; --i)
    charge[tree.parent[i]] += charge[i];

  std::vector<double> moment(n, 0.0);
  for (int i = 1; i < n; ++i)
    moment[i] = moment[tree.parent[i]] - tree.resistance[i] * charge[i];
  return moment;
}

void checkShape(const rctree::RcTree& tree) {
  const size_t n = tree.parent.size();
  if (tree.resistance.size() != n || tree.capacitance.size() != n)
    throw std::invalid_argument("net " + tree.net + ": node arrays differ in length");
  for (size_t i = 1; i < n; ++i)
    if (tree.parent[i] < 0 || tree.parent[i] >= static_cast<int>(i))
      throw std::invalid_argument("net " + tree.net + ": node " + std::to_string(i) + " does not follow its parent");
}

}  // namespace

Moments computeMoments(const rctree::RcTree& tree) {
  checkShape(tree);
  Moments result;

  // three rounds, each fed the one before
  const std::vector<double> unit(tree.size(), 1.0);
  result.m1 = nextMoment(tree, unit);
  result.m2 = nextMoment(tree, result.m1);
  result.m3 = nextMoment(tree, result.m2);

  // driving-point admittance
  for (int k = 0; k < tree.size(); ++k) {
    result.y1 += tree.capacitance[k];
    result.y2 += tree.capacitance[k] * result.m1[k];
    result.y3 += tree.capacitance[k] * result.m2[k];
  }
  return result;
}

NodeFigures figuresAt(const Moments& moments, int node) {
  const double m1 = moments.m1.at(node);
  const double m2 = moments.m2.at(node);
  const double m3 = moments.m3.at(node);

  NodeFigures result;
  result.elmore = -m1;
  result.mu2 = 2 * m2 - m1 * m1;
  result.mu3 = -6 * m3 + 6 * m1 * m2 - 2 * m1 * m1 * m1;

  // Sigma and skew stay 0 where mu2 is 0 (the root) or rounds below it, so
  // that no NaN reaches a report.
  if (result.mu2 > 0) {
    result.sigma = std::sqrt(result.mu2);
    result.skew = result.mu3 / (result.mu2 * result.sigma);
  }

  result.lowerBound = std::max(result.elmore - result.sigma, 0.0);
  result.ln2Estimate = std::log(2.0) * result.elmore;
  return result;
}

std::vector<NodeFigures> figures(const Moments& moments) {
  std::vector<NodeFigures> result;
  result.reserve(moments.m1.size());
  for (size_t i = 0; i < moments.m1.size(); ++i)
    result.push_back(figuresAt(moments, static_cast<int>(i)));
  return result;
}

Additivity additivityAt(const rctree::RcTree& tree, const Moments& moments, int node) {
  const NodeFigures here = figuresAt(moments, node);
  const NodeFigures parent = figuresAt(moments, tree.parent.at(node));
  const NodeFigures stage = figuresAt(computeMoments(tree.subtreeFrom(node)), 1);

  Additivity result;
  result.mu2 = here.mu2;
  result.mu3 = here.mu3;
  result.stagedMu2 = parent.mu2 + stage.mu2;
  result.stagedMu3 = parent.mu3 + stage.mu3;
  return result;
}

}  // namespace ubtau::moments
