#include "ceff/ramp_response.h"

#include <Eigen/Dense>

#include <cmath>
#include <stdexcept>

namespace ubtau::ceff {

RampResponse::RampResponse(const RampSource& source, const pi::PiModel& load) : source_(source) {
  if (!(source.resistance > 0) || !std::isfinite(source.resistance))
    throw std::invalid_argument("the driver resistance must be above zero");
  if (!(source.duration >= 0) || !std::isfinite(source.duration))
    throw std::invalid_argument("the ramp duration must not be negative");
  if (!(load.near >= 0) || !(load.far >= 0) || !(load.resistance >= 0) || !(load.total() > 0))
    throw std::invalid_argument("the load needs a capacitance above zero and no negative value");

  double rd = source.resistance;

  // one capacitor
  if (load.resistance == 0 || load.far == 0) {
    double capacitance = load.resistance == 0 ? load.total() : load.near;
    modes_.push_back({1 / (rd * capacitance), 1.0, capacitance});
    return;
  }

  // all of it behind the pi's resistance: the pin divides the source and the far node
  if (load.near == 0) {
    double series = rd + load.resistance;
    pinDirect_ = load.resistance / series;
    modes_.push_back({1 / (series * load.far), rd / series, load.far});
    return;
  }

  // two nodes: C dv/dt = -G v + b u, solved on the symmetric form
  double gd = 1 / rd, g = 1 / load.resistance;
  Eigen::Vector2d capacitance(load.near, load.far);
  Eigen::Matrix2d conductance;
  conductance << gd + g, -g, -g, g;
  Eigen::Vector2d scale = capacitance.cwiseSqrt().cwiseInverse();
  Eigen::Matrix2d symmetric = scale.asDiagonal() * conductance * scale.asDiagonal();
  Eigen::SelfAdjointEigenSolver<Eigen::Matrix2d> solver(symmetric);
  if (solver.info() != Eigen::Success)
    throw std::runtime_error("no modes for the pi");

  Eigen::Vector2d drive = scale.cwiseProduct(Eigen::Vector2d(gd, 0));
  for (int k = 0; k < 2; ++k) {
    double rate = solver.eigenvalues()(k);
    Eigen::Vector2d shape = solver.eigenvectors().col(k);
    double amplitude = shape.dot(drive) / rate;
    Eigen::Vector2d voltage = scale.cwiseProduct(shape) * amplitude;
    modes_.push_back({rate, voltage(0), capacitance.dot(voltage)});
  }
}

double RampResponse::source(double time) const {
  if (time <= 0)
    return 0;
  if (source_.duration == 0 || time >= source_.duration)
    return 1;
  return time / source_.duration;
}

// The response of dx/dt = rate (u - x) to the saturated ramp, x(0) = 0
double RampResponse::modeValue(double rate, double time) const {
  if (time <= 0)
    return 0;
  double length = source_.duration;
  if (length == 0)
    return -std::expm1(-rate * time);
  if (time < length)
    return (time + std::expm1(-rate * time) / rate) / length;
  double x = rate * length;
  return 1 + std::exp(-rate * (time - length)) * std::expm1(-x) / x;
}

double RampResponse::pin(double time) const {
  double value = pinDirect_ * source(time);
  for (const auto& mode : modes_)
    value += mode.pinWeight * modeValue(mode.rate, time);
  return value;
}

double RampResponse::charge(double time) const {
  double value = 0;
  for (const auto& mode : modes_)
    value += mode.chargeWeight * modeValue(mode.rate, time);
  return value;
}

double RampResponse::pinCrossing(double share) const {
  if (!(share > 0 && share < 1))
    throw std::invalid_argument("a crossing needs a share between 0 and 1");

  double slowest = 0;
  for (const auto& mode : modes_)
    slowest = std::max(slowest, 1 / mode.rate);
  double low = 0, high = source_.duration + slowest;
  for (int doubling = 0; pin(high) < share; ++doubling) {
    if (doubling == 200)
      throw std::runtime_error("the pin never reaches the level");
    low = high;
    high *= 2;
  }

  // the pin of an RC tree rises monotonically, so bisection finds the first crossing
  for (int step = 0; step < 200 && high - low > 1e-15 * high; ++step) {
    double middle = 0.5 * (low + high);
    (pin(middle) < share ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

}  // namespace ubtau::ceff
