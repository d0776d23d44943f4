// Transient run of an RC tree: trapezoidal rule with its step from the local
// truncation error, backward Euler after every corner of the input
#pragma once

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "sim/network.h"

namespace ubtau::sim {

class SolverError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct TransientOptions {
  // local truncation error allowed per step, as a share of the input's swing
  double tolerance = 1e-6;
  int eulerSteps = 2;           // after each corner of the input
  long stepLimit = 20'000'000;  // accepted and rejected steps together
};

// One accepted step from start to end, with up to two earlier points since
// the latest corner of the input (earlier counts them)
struct StepView {
  double start, end;  // s
  const std::vector<double>& voltage0;
  const std::vector<double>& voltage1;
  int earlier;
  double olderTime, oldestTime;  // s
  const std::vector<double>& older;
  const std::vector<double>& oldest;
};

struct TransientCount {
  long accepted = 0, rejected = 0, eulerSteps = 0;
};

class Transient {
 public:
  // maxStep 0 leaves the step to the error control alone
  Transient(const Network& network, double stopTime, double maxStep = 0, TransientOptions options = {});

  // Runs from the DC point at time 0 to the stop time, or until the
  // observer returns false after a step
  TransientCount run(const std::function<bool(const StepView&)>& observer);

 private:
  double stepError(double h, bool euler) const;
  double firstStepError(double t, double h);
  void solveStep(double t, double h, bool euler);

  const Network& network_;
  double stopTime_, maxStep_;
  TransientOptions options_;
  TreeSolver solver_;
  std::vector<double> breakpoints_;
  std::vector<double> inverseCapacitance_;
  double tolerance_ = 0;

  // the last points since the latest corner, newest first
  std::vector<double> voltage_, slope_, older_, oldest_;
  double time_[3] = {0, 0, 0};
  int points_ = 0;
  std::vector<double> nextVoltage_, nextSlope_;
  std::vector<double> diagonal_, rhs_, zeros_, halfway_, halves_;
};

}  // namespace ubtau::sim
