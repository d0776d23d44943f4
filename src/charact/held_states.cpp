#include "charact/held_states.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace ubtau::charact {

double heldTolerance(double slowest) { return std::max(heldAbsoluteTolerance, heldShareTolerance * std::fabs(slowest)); }

std::vector<std::string> chooseHeldStates(const std::vector<StateTiming>& states) {
  if (states.empty())
    throw std::invalid_argument("no side states to hold");
  size_t points = states.front().delays.size();
  if (points == 0)
    throw std::invalid_argument("side state " + states.front().state + " has no grid points");
  for (size_t s = 0; s < states.size(); ++s) {
    const auto& timing = states[s];
    if (timing.delays.size() != points || timing.slews.size() != points)
      throw std::invalid_argument("side state " + timing.state + " has " + std::to_string(timing.delays.size()) +
                                  " delays and " + std::to_string(timing.slews.size()) + " slews, not " +
                                  std::to_string(points));
    for (size_t k = 0; k < points; ++k)
      if (!std::isfinite(timing.delays[k]) || !std::isfinite(timing.slews[k]))
        throw std::invalid_argument("side state " + timing.state + " has no finite delay or slew at grid point " +
                                    std::to_string(k));
    for (size_t earlier = 0; earlier < s; ++earlier)
      if (states[earlier].state == timing.state)
        throw std::invalid_argument("side state " + timing.state + " is given twice");
  }

  std::vector<bool> held(states.size(), false);
  auto cover = [&](size_t point, auto value) {
    double slowest = value(states.front(), point), heldSlowest = -INFINITY;
    for (size_t s = 0; s < states.size(); ++s) {
      slowest = std::max(slowest, value(states[s], point));
      if (held[s])
        heldSlowest = std::max(heldSlowest, value(states[s], point));
    }
    double tolerance = heldTolerance(slowest);
    if (slowest - heldSlowest <= tolerance)
      return;
    for (size_t s = 0; s < states.size(); ++s)
      if (slowest - value(states[s], point) <= tolerance) {
        held[s] = true;
        return;
      }
  };
  for (size_t k = 0; k < points; ++k) {
    cover(k, [](const StateTiming& timing, size_t point) { return timing.delays[point]; });
    cover(k, [](const StateTiming& timing, size_t point) { return timing.slews[point]; });
  }

  std::vector<std::string> chosen;
  for (size_t s = 0; s < states.size(); ++s)
    if (held[s])
      chosen.push_back(states[s].state);
  return chosen;
}

}  // namespace ubtau::charact
