#include "charact/search.h"

#include <algorithm>
#include <cstdio>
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

bool PushOutTest::operator()(const std::vector<Capture>& captures) {
  if (captures.empty())
    throw std::invalid_argument("a push-out test needs one output at least");
  if (references_.empty()) {
    for (const auto& capture : captures)
      if (!capture.settled || std::isnan(capture.delay))
        return false;
    for (const auto& capture : captures)
      references_.push_back(capture.delay);
    return true;
  }
  if (captures.size() != references_.size())
    throw std::logic_error("a push-out test got " + std::to_string(captures.size()) + " outputs after " +
                           std::to_string(references_.size()));
  for (size_t k = 0; k < captures.size(); ++k)
    if (!passesPushOut(captures[k], references_[k], limit_))
      return false;
  return true;
}

Bisection::Bisection(double passing, double failing, int steps)
    : generous_(passing), tight_(failing), steps_(steps), passing_(passing), failing_(failing) {
  if (steps <= 0)
    throw std::invalid_argument("bisection needs a positive step count");
  if (passing == failing)
    throw std::invalid_argument("bisection bracket has zero width");
}

double Bisection::resolution() const {
  return std::ldexp(std::fabs(generous_ - tight_), -steps_);
}

double Bisection::run(const std::function<bool(double)>& passes, const std::string& where) {
  auto seconds = [](double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g s", value);
    return std::string(text);
  };
  passing_ = generous_;
  failing_ = tight_;
  ++simulations_;
  if (!passes(generous_))
    throw std::runtime_error(where + ": the generous end " + seconds(generous_) + " does not pass");
  ++simulations_;
  if (passes(tight_))
    throw std::runtime_error(where + ": the tight end " + seconds(tight_) + " passes; widen the search");

  for (int step = 0; step < steps_; ++step) {
    double middle = 0.5 * (passing_ + failing_);
    ++simulations_;
    if (passes(middle))
      passing_ = middle;
    else
      failing_ = middle;
  }
  return passing_;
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
