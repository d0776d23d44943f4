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
  // a driven root: iterations per solve, and the move that ends them as a share of the swing
  int newtonLimit = 60;
  double newtonTolerance = 1e-10;
};

// A nonlinear driver in place of the input source: a current into the root
// node and a capacitance of the driver's own at the root, both functions of
// time and of the root's voltage, with their derivatives in that voltage
struct RootCurrent {
  double current = 0;           // A, into the root
  double currentSlope = 0;      // A/V
  double capacitance = 0;       // F, root to ground, besides the tree's own
  double capacitanceSlope = 0;  // F/V
};

class RootDrive {
 public:
  virtual ~RootDrive() = default;
  virtual RootCurrent at(double time, double voltage) const = 0;
  virtual std::vector<double> corners() const = 0;  // s, where the drive's slope jumps
  virtual double lowest() const = 0;   // V, the range the drive can be evaluated on
  virtual double highest() const = 0;  // V
  virtual double swing() const = 0;    // V, the scale of the step error
};

// The root's Newton iteration did not converge within its count, or the
// root's voltage left the drive's range
class RootError : public SolverError {
 public:
  using SolverError::SolverError;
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
  int newtonMost = 0;  // the most iterations one root solve took
};

class Transient {
 public:
  // maxStep 0 leaves the step to the error control alone
  Transient(const Network& network, double stopTime, double maxStep = 0, TransientOptions options = {});
  // The root is driven by the drive and the network's input is not used.
  // Each step eliminates the tree to the root and solves the root's equation
  // by Newton's method, kept inside a bracket that bisection falls back on.
  Transient(const Network& network, const RootDrive& drive, double stopTime, double maxStep = 0,
            TransientOptions options = {});

  // Runs from the DC point at time 0 to the stop time, or until the
  // observer returns false after a step
  TransientCount run(const std::function<bool(const StepView&)>& observer);

 private:
  double stepError(double h, bool euler) const;
  double firstStepError(double t, double h);
  void fillStep(double h, bool euler);
  void solveStep(double t, double h, bool euler);
  void solveRoot(double t, double h, bool euler);
  void allocate();
  double rootVoltage(double time, double rate, double past, double old, double guess,
                     const TreeSolver::RootLoad& load);

  const Network& network_;
  const RootDrive* drive_ = nullptr;
  int firstNode_ = 1;  // the first node whose step error counts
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
  int newtonMost_ = 0;
  std::vector<double> nextVoltage_, nextSlope_;
  std::vector<double> diagonal_, rhs_, zeros_, halfway_, halves_;
};

}  // namespace ubtau::sim
