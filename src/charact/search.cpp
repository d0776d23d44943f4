#include "charact/search.h"

#include <algorithm>
#include <stdexcept>

namespace ubtau::charact {

bool passesPushOut(const Capture& capture, double referenceDelay, double pushOutLimit) {
  if (!capture.settled || std::isnan(capture.delay))
    return false;
  return capture.delay <= referenceDelay * (1.0 + pushOutLimit);
}

bool atRail(double voltage, bool level, double vdd, double fraction) {
  return level ? voltage >= vdd * (1.0 - fraction) : voltage <= vdd * fraction;
}

Bisection::Bisection(double passing, double failing, int steps)
    : passing_(passing), failing_(failing), steps_(steps) {
  if (steps <= 0)
    throw std::invalid_argument("bisection needs a positive step count");
  if (passing == failing)
    throw std::invalid_argument("bisection bracket has zero width");
}

double Bisection::run(const std::function<bool(double)>& passes, const std::string& where) {
  ++simulations_;
  if (!passes(passing_))
    throw std::runtime_error(where + ": the generous end " + std::to_string(passing_) + " s does not pass");
  ++simulations_;
  if (passes(failing_))
    throw std::runtime_error(where + ": the tight end " + std::to_string(failing_) + " s passes; widen the search");

  double passing = passing_, failing = failing_;
  for (int step = 0; step < steps_; ++step) {
    double middle = 0.5 * (passing + failing);
    ++simulations_;
    if (passes(middle))
      passing = middle;
    else
      failing = middle;
  }
  return passing;
}

PulseShape pulseShape(double width, double ramp) {
  if (!(width > 0) || !(ramp > 0))
    throw std::invalid_argument("a pulse needs a positive width and ramp");
  // ngspice refuses two PWL points at one time, hence the 0.1 ps top
  if (width >= ramp)
    return {ramp, std::max(width - ramp, 1e-13), 1.0};
  return {(ramp + width) / 2, 1e-13, (ramp + width) / (2 * ramp)};
}

size_t slowestIndex(const std::vector<double>& values) {
  if (values.empty())
    throw std::invalid_argument("no side state to pick from");
  size_t best = 0;
  for (size_t i = 1; i < values.size(); ++i)
    if (values[i] > values[best])
      best = i;
  return best;
}

size_t leastIndex(const std::vector<double>& values) {
  if (values.empty())
    throw std::invalid_argument("no value to pick from");
  size_t best = 0;
  for (size_t i = 1; i < values.size(); ++i)
    if (values[i] < values[best])
      best = i;
  return best;
}

}  // namespace ubtau::charact
