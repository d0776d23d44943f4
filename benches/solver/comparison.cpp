#include "solver/comparison.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace ubtau::bench {

namespace {

constexpr double relativeLimit = 0.005;
constexpr double absoluteFloor = 0.1e-12;  // s

}  // namespace

double errorRatio(double solver, double reference) {
  return std::fabs(solver - reference) / std::max(relativeLimit * std::fabs(reference), absoluteFloor);
}

std::string figureLine(const std::string& name, double value) {
  char text[64];
  std::snprintf(text, sizeof text, " = %.9g", value);
  return name + text;
}

double PointResult::slewRatio() const {
  return std::max(slew2080Ratio, slew1090Ratio);
}

PointResult comparePoint(const std::string& caseName, const std::string& input, const std::string& node,
                         const NodeTiming& solver, const NodeTiming& reference) {
  PointResult point;
  point.caseName = caseName;
  point.input = input;
  point.node = node;
  point.solver = solver;
  point.reference = reference;
  point.delayRatio = errorRatio(solver.delay, reference.delay);
  point.slew2080Ratio = errorRatio(solver.slew2080, reference.slew2080);
  point.slew1090Ratio = errorRatio(solver.slew1090, reference.slew1090);
  return point;
}

void WorstPick::add(const PointResult& point) {
  if (!delay_ || point.delayRatio > delay_->delayRatio)
    delay_ = point;
  if (!slew_ || point.slewRatio() > slew_->slewRatio())
    slew_ = point;
}

}  // namespace ubtau::bench
