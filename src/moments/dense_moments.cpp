#include "moments/dense_moments.h"

#include <stdexcept>

#include <Eigen/Dense>

namespace ubtau::moments {

Moments computeDenseMoments(const rctree::RcTree& tree) {
  const int n = tree.size();
  Moments result;
  result.m1.assign(n, 0.0);
  result.m2.assign(n, 0.0);
  result.m3.assign(n, 0.0);
  if (n == 0)
    return result;

  // conductance stamps, root included
  Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(n, n);
  for (int i = 1; i < n; ++i) {
    const int p = tree.parent[i];
    const double g = 1.0 / tree.resistance[i];
    conductance(i, i) += g;
    conductance(p, p) += g;
    conductance(i, p) -= g;
    conductance(p, i) -= g;
  }

  // moment vectors below the root
  const int below = n - 1;
  std::vector<Eigen::VectorXd> moment;
  if (below > 0) {
    Eigen::LDLT<Eigen::MatrixXd> solver(conductance.bottomRightCorner(below, below));
    if (solver.info() != Eigen::Success)
      throw std::runtime_error("net " + tree.net + ": conductance matrix does not factor");
    Eigen::VectorXd capacitance(below);
    for (int i = 1; i < n; ++i)
      capacitance(i - 1) = tree.capacitance[i];

    Eigen::VectorXd previous = Eigen::VectorXd::Ones(below);
    for (int order = 1; order <= 3; ++order) {
      previous = solver.solve(-capacitance.cwiseProduct(previous));
      moment.push_back(previous);
    }
    for (int i = 1; i < n; ++i) {
      result.m1[i] = moment[0](i - 1);
      result.m2[i] = moment[1](i - 1);
      result.m3[i] = moment[2](i - 1);
    }
  }

  // Current into the root: its conductance row against the node moments, plus
  // the root's own capacitance on y1 (the root voltage has no s terms).
  const Eigen::RowVectorXd row = conductance.row(0).tail(below);
  result.y1 = tree.capacitance[0];
  if (below > 0) {
    result.y1 += row.dot(moment[0]);
    result.y2 = row.dot(moment[1]);
    result.y3 = row.dot(moment[2]);
  }
  return result;
}

}  // namespace ubtau::moments
