#include "sim/transient.h"

#include <algorithm>
#include <cmath>

namespace ubtau::sim {

namespace {

std::string seconds(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g s", value);
  return text;
}

}  // namespace

Transient::Transient(const Network& network, double stopTime, double maxStep, TransientOptions options)
    : network_(network), stopTime_(stopTime), maxStep_(maxStep), options_(options), solver_(network) {
  allocate();

  // corners of the input inside the run, then the stop time
  for (double corner : network.input.time)
    if (corner > 0 && corner < stopTime)
      breakpoints_.push_back(corner);
  breakpoints_.push_back(stopTime);

  auto [low, high] = std::minmax_element(network.input.value.begin(), network.input.value.end());
  double swing = network.input.value.empty() ? 0.0 : *high - *low;
  tolerance_ = options.tolerance * (swing > 0 ? swing : 1.0);
}

Transient::Transient(const Network& network, const RootDrive& drive, double stopTime, double maxStep,
                     TransientOptions options)
    : network_(network), drive_(&drive), firstNode_(0), stopTime_(stopTime), maxStep_(maxStep), options_(options),
      solver_(network) {
  allocate();
  inverseCapacitance_[0] = 1;  // the root is a state of its own now

  std::vector<double> corners = drive.corners();
  std::sort(corners.begin(), corners.end());
  for (double corner : corners)
    if (corner > 0 && corner < stopTime && (breakpoints_.empty() || corner > breakpoints_.back()))
      breakpoints_.push_back(corner);
  breakpoints_.push_back(stopTime);

  if (!(drive.swing() > 0) || !(drive.highest() > drive.lowest()))
    throw SolverError("the root's drive needs a swing and a voltage range");
  tolerance_ = options.tolerance * drive.swing();
}

void Transient::allocate() {
  int count = network_.size();
  if (count < 2)
    throw SolverError("the net has no node below the driven node " + (count ? network_.name[0] : std::string("")));
  if (!(stopTime_ > 0))
    throw SolverError("the stop time must be above 0");

  for (int i = 0; i < count; ++i)
    inverseCapacitance_.push_back(network_.capacitance[i] > 0 ? 1.0 / network_.capacitance[i] : 0.0);

  voltage_.assign(count, 0.0);
  slope_.assign(count, 0.0);
  older_.assign(count, 0.0);
  oldest_.assign(count, 0.0);
  nextVoltage_.assign(count, 0.0);
  nextSlope_.assign(count, 0.0);
  diagonal_.assign(count, 0.0);
  rhs_.assign(count, 0.0);
  zeros_.assign(count, 0.0);
  halfway_.assign(count, 0.0);
  halves_.assign(count, 0.0);
}

namespace {

// Slopes of the capacitive nodes from the currents into them
void capacitorSlopes(const Network& network, const std::vector<double>& inverseCapacitance,
                     const std::vector<double>& voltage, std::vector<double>& slope) {
  int count = network.size();
  std::fill(slope.begin() + 1, slope.end(), 0.0);
  for (int i = 1; i < count; ++i) {
    int up = network.parent[i];
    double current = network.conductance[i] * (voltage[up] - voltage[i]);
    slope[i] += current - network.shunt[i] * voltage[i];
    if (up > 0)
      slope[up] -= current;
  }
  for (int i = 1; i < count; ++i)
    slope[i] *= inverseCapacitance[i];
}

}  // namespace

// Companion conductances and currents of the capacitors below the root
void Transient::fillStep(double h, bool euler) {
  double inverse = 1.0 / h;
  for (int i = 1; i < network_.size(); ++i) {
    double c = network_.capacitance[i];
    if (euler) {
      diagonal_[i] = c * inverse;
      rhs_[i] = diagonal_[i] * voltage_[i];
    } else {
      diagonal_[i] = 2 * c * inverse;
      rhs_[i] = diagonal_[i] * voltage_[i] + c * slope_[i];
    }
  }
  diagonal_[0] = 0;
  rhs_[0] = 0;
}

void Transient::solveStep(double t, double h, bool euler) {
  if (drive_) {
    solveRoot(t, h, euler);
    return;
  }
  fillStep(h, euler);
  nextVoltage_[0] = network_.input.at(t + h);
  solver_.solve(diagonal_, rhs_, nextVoltage_);

  capacitorSlopes(network_, inverseCapacitance_, nextVoltage_, nextSlope_);
}

// The root's equation after the tree is eliminated, with the slope of the
// root taken by the step's own rule: rate * (x - old) - past
double Transient::rootVoltage(double time, double rate, double past, double old, double guess,
                              const TreeSolver::RootLoad& load) {
  double low = drive_->lowest(), high = drive_->highest();
  double range[2] = {low, high};
  double tolerance = options_.newtonTolerance * drive_->swing();
  double capacitance = network_.capacitance[0];
  double x = std::min(std::max(guess, low), high), residual = 0;

  for (int n = 1; n <= options_.newtonLimit; ++n) {
    RootCurrent drive = drive_->at(time, x);
    double slope = rate * (x - old) - past;
    double total = capacitance + drive.capacitance;
    residual = total * slope - drive.current + load.slope * x - load.offset;
    double derivative = drive.capacitanceSlope * slope + total * rate - drive.currentSlope + load.slope;
    if (!std::isfinite(residual) || !std::isfinite(derivative))
      throw RootError("the root's equation is not a number at " + seconds(time) + " and " + std::to_string(x) + " V");
    newtonMost_ = std::max(newtonMost_, n);
    if (residual == 0)
      return x;

    // the residual rises with the root's voltage, so its sign halves the bracket
    if (residual < 0)
      low = x;
    else
      high = x;
    double next = x - residual / derivative;
    if (!(derivative > 0) || !(next > low && next < high))
      next = 0.5 * (low + high);
    if (std::fabs(next - x) <= tolerance) {
      if (next - range[0] <= 2 * tolerance || range[1] - next <= 2 * tolerance)
        throw RootError("the root leaves the drive's range of " + std::to_string(range[0]) + " .. " +
                        std::to_string(range[1]) + " V at " + seconds(time));
      return next;
    }
    x = next;
  }
  char text[200];
  std::snprintf(text, sizeof text,
                "the root's voltage did not converge in %d Newton iterations at %s: %.9g V, residual %.3g A, "
                "bracket %.9g .. %.9g V",
                options_.newtonLimit, seconds(time).c_str(), x, residual, low, high);
  throw RootError(text);
}

void Transient::solveRoot(double t, double h, bool euler) {
  fillStep(h, euler);
  double inverse = 1.0 / h;
  auto load = solver_.reduce(diagonal_, rhs_);

  double rate = euler ? inverse : 2 * inverse;
  double past = euler ? 0.0 : slope_[0];
  double root = rootVoltage(t + h, rate, past, voltage_[0], voltage_[0] + h * slope_[0], load);
  nextVoltage_[0] = root;
  solver_.backSubstitute(rhs_, nextVoltage_);

  capacitorSlopes(network_, inverseCapacitance_, nextVoltage_, nextSlope_);
  nextSlope_[0] = rate * (root - voltage_[0]) - past;
}

// Largest local truncation error over the capacitive nodes, against the
// tolerance. It comes from divided differences of the node voltages since the
// latest corner, as in SPICE, because one taken from the slopes grows with the
// step over the fastest time constant and would hold a stiff net to tiny steps.
double Transient::stepError(double h, bool euler) const {
  double t1 = time_[0] + h, t0 = time_[0], tOlder = time_[1], tOldest = time_[2];
  double inverseH = 1.0 / h, inverseOld = 1.0 / (t0 - tOlder), inverseOldest = 1.0 / (tOlder - tOldest);
  double inverseNew2 = 1.0 / (t1 - tOlder), inverseOld2 = 1.0 / (t0 - tOldest), inverse3 = 1.0 / (t1 - tOldest);
  bool trapezoidal = !euler && points_ >= 3;
  double worst = 0;
  for (int i = firstNode_; i < network_.size(); ++i) {
    if (inverseCapacitance_[i] == 0)
      continue;
    double new1 = (nextVoltage_[i] - voltage_[i]) * inverseH;
    double old1 = (voltage_[i] - older_[i]) * inverseOld;
    double new2 = (new1 - old1) * inverseNew2;
    double error;
    if (!trapezoidal) {
      error = h * h * std::fabs(new2);
    } else {
      double oldest1 = (older_[i] - oldest_[i]) * inverseOldest;
      double old2 = (old1 - oldest1) * inverseOld2;
      error = 0.5 * h * h * h * std::fabs((new2 - old2) * inverse3);
    }
    worst = std::max(worst, error);
  }
  return worst / tolerance_;
}

// The first step after a corner has no earlier point, so its error is the
// difference between one backward Euler step and two of half the size. The
// whole step is kept in nextVoltage_.
double Transient::firstStepError(double t, double h) {
  solveStep(t, 0.5 * h, true);
  halfway_.swap(nextVoltage_);
  voltage_.swap(halfway_);
  solveStep(t + 0.5 * h, 0.5 * h, true);
  voltage_.swap(halfway_);
  halves_.swap(nextVoltage_);
  solveStep(t, h, true);

  double worst = 0;
  for (int i = firstNode_; i < network_.size(); ++i)
    if (inverseCapacitance_[i] != 0)
      worst = std::max(worst, 2 * std::fabs(halves_[i] - nextVoltage_[i]));
  return worst / tolerance_;
}

TransientCount Transient::run(const std::function<bool(const StepView&)>& observer) {
  TransientCount tally;

  // DC point: capacitors open, the input at its value at time 0
  std::fill(rhs_.begin(), rhs_.end(), 0.0);
  if (drive_) {
    auto load = solver_.reduce(zeros_, rhs_);
    double middle = 0.5 * (drive_->lowest() + drive_->highest());
    voltage_[0] = rootVoltage(0, 0, 0, 0, middle, load);
    solver_.backSubstitute(rhs_, voltage_);
  } else {
    voltage_[0] = network_.input.at(0);
    solver_.solve(zeros_, rhs_, voltage_);
  }
  std::fill(slope_.begin(), slope_.end(), 0.0);

  double t = 0;
  size_t next = 0;
  double h = std::min(breakpoints_[0], stopTime_) * 1e-3;
  int eulerLeft = options_.eulerSteps;
  time_[0] = 0;
  points_ = 1;

  while (next < breakpoints_.size()) {
    double corner = breakpoints_[next];
    if (maxStep_ > 0)
      h = std::min(h, maxStep_);
    bool landing = false;
    if (t + h >= corner - 1e-12 * h) {
      h = corner - t;
      landing = true;
    } else if (t + 2 * h > corner) {
      h = 0.5 * (corner - t);
    }

    bool euler = eulerLeft > 0 || points_ < 3;
    double error;
    if (points_ < 2) {
      error = firstStepError(t, h);
    } else {
      solveStep(t, h, euler);
      error = stepError(h, euler);
    }
    if (std::isnan(error))
      throw SolverError("the step error is not a number at " + seconds(t));
    double order = euler ? 2.0 : 3.0;
    if (++tally.accepted + tally.rejected > options_.stepLimit)
      throw SolverError("the run took more than " + std::to_string(options_.stepLimit) + " steps, at " + seconds(t));
    if (error > 1.0) {
      --tally.accepted;
      ++tally.rejected;
      h *= std::max(0.2, 0.9 * std::pow(error, -1.0 / order));
      if (!(t + h > t))
        throw SolverError("the step vanished against the time " + seconds(t));
      continue;
    }
    if (euler)
      ++tally.eulerSteps;

    double end = landing ? corner : t + h;
    bool more = observer(StepView{t, end, voltage_, nextVoltage_, std::min(points_ - 1, 2), time_[1], time_[2], older_,
                                  oldest_});
    slope_.swap(nextSlope_);
    oldest_.swap(older_);
    older_.swap(voltage_);
    voltage_.swap(nextVoltage_);
    time_[2] = time_[1];
    time_[1] = time_[0];
    time_[0] = end;
    points_ = std::min(points_ + 1, 4);
    t = end;
    if (!more)
      break;

    double grow = error > 0 ? std::min(2.0, 0.9 * std::pow(error, -1.0 / order)) : 2.0;
    h *= std::max(grow, 0.2);
    if (landing) {
      ++next;
      eulerLeft = options_.eulerSteps;
      points_ = 1;
    } else {
      --eulerLeft;
    }
  }
  tally.newtonMost = newtonMost_;
  return tally;
}

}  // namespace ubtau::sim
