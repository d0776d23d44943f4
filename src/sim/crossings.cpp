#include "sim/crossings.h"

#include <cmath>
#include <limits>

namespace ubtau::sim {

namespace {

constexpr double shares[] = {0.1, 0.2, 0.5, 0.8, 0.9};

bool crosses(double before, double after, double level, bool rising) {
  return rising ? before < level && after >= level : before > level && after <= level;
}

// The polynomial through the step's ends and its earlier points, in Lagrange
// form with the weights that every node of the step shares. The slopes that
// the integrator keeps are not used: on a node with a time constant far below
// the step they carry the trapezoidal rule's ringing.
class StepPolynomial {
 public:
  explicit StepPolynomial(const StepView& step) : step_(step), count_(2 + step.earlier) {
    times_[0] = step.end;
    times_[1] = step.start;
    times_[2] = step.olderTime;
    times_[3] = step.oldestTime;
    for (int j = 0; j < count_; ++j) {
      double product = 1;
      for (int k = 0; k < count_; ++k)
        if (k != j)
          product *= times_[j] - times_[k];
      weight_[j] = 1 / product;
    }
  }

  // Time inside the step where node i meets the level, by the Illinois form of
  // regula falsi, which keeps the crossing bracketed
  double crossing(int i, double level, bool rising) const {
    double values[4] = {step_.voltage1[i], step_.voltage0[i], step_.earlier > 0 ? step_.older[i] : 0.0,
                        step_.earlier > 1 ? step_.oldest[i] : 0.0};
    for (int j = 0; j < count_; ++j)
      values[j] *= weight_[j];
    // below zero before the crossing, zero or above from it on
    auto reach = [&](double t) {
      double sum = 0;
      for (int j = 0; j < count_; ++j) {
        double term = values[j];
        for (int k = 0; k < count_; ++k)
          if (k != j)
            term *= t - times_[k];
        sum += term;
      }
      return rising ? sum - level : level - sum;
    };
    double before = step_.start, after = step_.end;
    double low = reach(before), high = reach(after);
    double width = 1e-10 * (after - before);
    int side = 0;
    for (int n = 0; n < 100 && after - before > width; ++n) {
      double t = (before * high - after * low) / (high - low);
      if (!(t > before && t < after))
        t = 0.5 * (before + after);
      double value = reach(t);
      if (value >= 0) {
        after = t;
        high = value;
        if (side == 1)
          low *= 0.5;
        side = 1;
      } else {
        before = t;
        low = value;
        if (side == -1)
          high *= 0.5;
        side = -1;
      }
      if (value == 0)
        break;
    }
    return after;
  }

 private:
  const StepView& step_;
  int count_;
  double times_[4], weight_[4];
};

}  // namespace

InputEdge inputEdge(const Waveform& input) {
  InputEdge edge;
  edge.from = edge.to = input.at(0);
  for (size_t k = 0; k < input.value.size(); ++k)
    if (input.time[k] > 0 && std::fabs(input.value[k] - edge.from) > std::fabs(edge.to - edge.from))
      edge.to = input.value[k];
  if (edge.to == edge.from)
    throw SolverError("the input never switches");
  return edge;
}

double firstCrossing(const Waveform& input, const InputEdge& edge, double level) {
  bool rising = edge.rising();
  for (size_t k = 1; k < input.time.size(); ++k) {
    if (input.time[k] <= 0)
      continue;
    double t0 = std::max(input.time[k - 1], 0.0);
    double v0 = input.at(t0), v1 = input.value[k];
    if (crosses(v0, v1, level, rising))
      return t0 + (level - v0) / (v1 - v0) * (input.time[k] - t0);
  }
  throw SolverError("the input never crosses its own level " + std::to_string(level) + " V");
}

CrossingFinder::CrossingFinder(const Network& network, std::vector<int> nodes)
    : network_(network), nodes_(std::move(nodes)), edge_(inputEdge(network.input)) {
  for (int k = 0; k < levels; ++k)
    level_[k] = edge_.level(shares[k]);
  inputMidpoint_ = firstCrossing(network.input, edge_, level_[2]);
  crossing_.assign(nodes_.size() * levels, std::numeric_limits<double>::quiet_NaN());
  for (size_t n = 0; n < nodes_.size(); ++n)
    active_.push_back(n);
  nearest_.assign(nodes_.size(), level_[0]);
}

CrossingFinder::CrossingFinder(const Network& network, std::vector<int> nodes, const InputEdge& edge,
                               double reference)
    : network_(network), nodes_(std::move(nodes)), edge_(edge), inputMidpoint_(reference) {
  if (edge.to == edge.from)
    throw SolverError("the swing of the crossings is zero");
  for (int k = 0; k < levels; ++k)
    level_[k] = edge_.level(shares[k]);
  crossing_.assign(nodes_.size() * levels, std::numeric_limits<double>::quiet_NaN());
  for (size_t n = 0; n < nodes_.size(); ++n)
    active_.push_back(n);
  nearest_.assign(nodes_.size(), level_[0]);
}

bool CrossingFinder::observe(const StepView& step) {
  bool rising = edge_.rising();
  StepPolynomial polynomial(step);
  size_t kept = 0;
  for (size_t a = 0; a < active_.size(); ++a) {
    size_t n = active_[a];
    int i = nodes_[n];
    double v0 = step.voltage0[i], v1 = step.voltage1[i];

    // no open level within reach of this step
    if (rising ? v1 < nearest_[n] : v1 > nearest_[n]) {
      active_[kept++] = n;
      continue;
    }

    double nearest = rising ? HUGE_VAL : -HUGE_VAL;
    for (int k = 0; k < levels; ++k) {
      double& crossing = crossing_[n * levels + k];
      if (!std::isnan(crossing))
        continue;
      if (crosses(v0, v1, level_[k], rising))
        crossing = polynomial.crossing(i, level_[k], rising);
      else
        nearest = rising ? std::min(nearest, level_[k]) : std::max(nearest, level_[k]);
    }
    nearest_[n] = nearest;
    if (std::isfinite(nearest))
      active_[kept++] = n;
  }
  active_.resize(kept);
  return !active_.empty();
}

std::vector<NodeTiming> CrossingFinder::timings() const {
  std::vector<NodeTiming> result;
  for (size_t n = 0; n < nodes_.size(); ++n) {
    const double* t = &crossing_[n * levels];
    for (int k = 0; k < levels; ++k)
      if (std::isnan(t[k]))
        throw SolverError("node " + network_.name[nodes_[n]] + " never crosses " +
                          std::to_string(static_cast<int>(shares[k] * 100)) +
                          "% of the input's swing before the stop time");
    result.push_back({t[2] - inputMidpoint_, t[3] - t[1], t[4] - t[0]});
  }
  return result;
}

}  // namespace ubtau::sim
