#include "charact/search.h"

#include <algorithm>
#include <cstdio>
#include <optional>
#include <stdexcept>

namespace ubtau::charact {

namespace {

std::string seconds(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g s", value);
  return text;
}

}  // namespace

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
  passing_ = generous_;
  failing_ = tight_;
  ++simulations_;
  if (!passes(generous_))
    throw std::runtime_error(where + ": the generous end " + seconds(generous_) + " does not pass");
  ++simulations_;
  if (passes(tight_))
    throw std::runtime_error(where + ": the tight end " + seconds(tight_) + " passes; widen the search");

  return halve(passes, 0);
}

double Bisection::halve(const std::function<bool(double)>& passes, int first) {
  for (int step = first; step < steps_; ++step) {
    double middle = 0.5 * (passing_ + failing_);
    ++simulations_;
    if (passes(middle))
      passing_ = middle;
    else
      failing_ = middle;
  }
  return passing_;
}

double Bisection::run(const std::function<bool(double)>& passes, const std::string& where, double guess,
                      int level) {
  if (!std::isfinite(guess))
    throw std::invalid_argument(where + ": a search cannot start from the guess " + seconds(guess));
  if (level <= 0 || level > 16)
    throw std::invalid_argument(where + ": a guessed search takes a level of 1 to 16, not " + std::to_string(level));
  level = std::min(level, steps_);

  // the grid of the level, each point formed as run() forms it, from the
  // tight end (0) to the generous one (count)
  size_t count = size_t(1) << level;
  std::vector<double> grid(count + 1);
  grid[0] = tight_;
  grid[count] = generous_;
  for (size_t span = count / 2; span > 0; span /= 2)
    for (size_t k = span; k < count; k += 2 * span)
      grid[k] = 0.5 * (grid[k + span] + grid[k - span]);

  ++simulations_;
  if (!passes(generous_))
    throw std::runtime_error(where + ": the generous end " + seconds(generous_) + " does not pass");
  auto simulate = [&](size_t k) {
    if (k == count)
      return true;
    ++simulations_;
    bool pass = passes(grid[k]);
    if (pass && k == 0)
      throw std::runtime_error(where + ": the tight end " + seconds(tight_) + " passes; widen the search");
    return pass;
  };

  // the interval that holds the guess, clamped to the bracket
  double low = std::min(tight_, generous_), high = std::max(tight_, generous_);
  double share = (std::clamp(guess, low, high) - tight_) / (generous_ - tight_);
  size_t failing = std::min(size_t(share * double(count)), count - 1), passing = failing + 1;

  // moved towards the generous end while its passing end fails, else
  // towards the tight end while its failing end passes
  if (!simulate(passing)) {
    do {
      failing = passing++;
    } while (!simulate(passing));
  } else {
    while (simulate(failing))
      passing = failing--;
  }

  passing_ = grid[passing];
  failing_ = grid[failing];
  return halve(passes, level);
}

int bisectionSteps(double passing, double failing, double resolution) {
  if (!(resolution > 0) || !std::isfinite(resolution))
    throw std::invalid_argument("a search resolution must be positive, not " + seconds(resolution));
  double width = std::fabs(passing - failing);
  if (!(width > 0) || !std::isfinite(width))
    throw std::invalid_argument("a search bracket from " + seconds(passing) + " to " + seconds(failing) +
                                " has no width");
  int steps = 1;
  while (std::ldexp(width, -steps) > resolution)
    ++steps;
  return steps;
}

double searchPoint(const PointTest& test, double resolution, std::optional<double> guess) {
  Bisection bisection(test.generous, test.tight, bisectionSteps(test.generous, test.tight, resolution));
  return guess ? bisection.run(test.passes, test.where, *guess, guessLevel) : bisection.run(test.passes, test.where);
}

TableGuess::TableGuess(size_t rows, size_t columns, bool plane) : rows_(rows), columns_(columns), plane_(plane) {
  if (rows == 0 || columns == 0)
    throw std::invalid_argument("a table guess needs one point at least");
}

TableGuess TableGuess::line(size_t points) {
  return TableGuess(1, points, false);
}

TableGuess TableGuess::plane(size_t rows, size_t columns) {
  return TableGuess(rows, columns, true);
}

std::vector<size_t> TableGuess::sources(size_t index) const {
  if (index >= size())
    throw std::out_of_range("point " + std::to_string(index) + " of a table of " + std::to_string(size()));
  if (!plane_) {
    if (index >= 2)
      return {index - 2, index - 1};
    if (index == 1)
      return {0};
    return {};
  }
  size_t row = index / columns_, column = index % columns_;
  if (row > 0 && column > 0)
    return {index - columns_ - 1, index - columns_, index - 1};
  if (row > 0)
    return {index - columns_};
  if (column > 0)
    return {index - 1};
  return {};
}

std::optional<double> TableGuess::at(const std::vector<double>& values, size_t index) const {
  if (values.size() != size())
    throw std::logic_error("a table guess of " + std::to_string(size()) + " points got " +
                           std::to_string(values.size()));
  auto from = sources(index);
  switch (from.size()) {
    case 0:
      return std::nullopt;
    case 1:
      return values[from[0]];
    case 2:
      return 2 * values[from[1]] - values[from[0]];
    default:
      return values[from[1]] + values[from[2]] - values[from[0]];
  }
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
