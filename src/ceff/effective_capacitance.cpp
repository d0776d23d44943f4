#include "ceff/effective_capacitance.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "ceff/ramp_response.h"
#include "liberty/table.h"

namespace ubtau::ceff {

namespace {

constexpr double femtofarad = 1e-15;

std::string figure(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

// Time between the slew shares of the ramp behind the resistance
double transitionOf(double resistance, double capacitance, double duration, const Shares& shares) {
  RampResponse response({resistance, duration}, {capacitance, 0, 0});
  return response.pinCrossing(shares.high) - response.pinCrossing(shares.low);
}

}  // namespace

bool converged(double previous, double next, double tolerance) {
  return std::fabs(next - previous) < tolerance * previous;
}

Shares sharesOf(const DriverArc& arc) { return {arc.slewLower(), arc.outputThreshold(), arc.slewUpper()}; }

RampFit fitRamp(double resistance, double capacitance, double delay, double transition, const Shares& shares) {
  if (!(shares.low > 0 && shares.low < shares.middle && shares.middle < shares.high && shares.high < 1))
    throw std::invalid_argument("slew and delay shares must lie in order between 0 and 1");
  if (!(capacitance > 0) || !(transition > 0) || !(resistance > 0))
    throw std::invalid_argument("the fit needs a resistance, capacitance and transition above zero");

  RampFit fit;
  fit.resistance = resistance;
  double stepTransition = resistance * capacitance * std::log((1 - shares.low) / (1 - shares.high));
  if (stepTransition >= transition) {
    fit.resistance = transition / (capacitance * std::log((1 - shares.low) / (1 - shares.high)));
    fit.limited = true;
  } else {
    // the transition grows with the duration
    double low = 0, high = transition / (shares.high - shares.low);
    while (transitionOf(resistance, capacitance, high, shares) < transition)
      high *= 2;
    for (int step = 0; step < 200 && high - low > 1e-14 * high; ++step) {
      double middle = 0.5 * (low + high);
      (transitionOf(resistance, capacitance, middle, shares) < transition ? low : high) = middle;
    }
    fit.duration = 0.5 * (low + high);
  }

  RampResponse response({fit.resistance, fit.duration}, {capacitance, 0, 0});
  fit.start = delay - response.pinCrossing(shares.middle);
  return fit;
}

double driverResistance(const DriverArc& arc, double inputSlew, double capacitance) {
  liberty::TableLookup delay(arc.delay, liberty::TableLookup::Extrapolation::refuse, arc.cell + " delay");
  double low = capacitance, high = capacitance + femtofarad;
  if (high > arc.delay.index2.back()) {
    low = capacitance - femtofarad;
    high = capacitance;
  }
  double slope = (delay.value(inputSlew, high) - delay.value(inputSlew, low)) / (high - low);
  if (!(slope > 0))
    throw std::runtime_error(arc.cell + " " + arc.relatedPin + " to " + arc.outputPin + " " + edgeName(arc.edge) +
                             ": the delay does not grow with load at " + figure(capacitance) + " F");
  return std::log(2.0) * slope;
}

CeffResult effectiveCapacitance(const DriverArc& arc, const pi::PiModel& pi, double inputSlew,
                                const CeffOptions& options) {
  std::string what = arc.cell + " " + arc.relatedPin + " to " + arc.outputPin + " " + edgeName(arc.edge);
  liberty::TableLookup delayTable(arc.delay, liberty::TableLookup::Extrapolation::refuse, what + " delay");
  liberty::TableLookup slewTable(arc.slew, liberty::TableLookup::Extrapolation::refuse, what + " slew");
  Shares shares = sharesOf(arc);

  CeffResult result;
  result.tableResistance = driverResistance(arc, inputSlew, pi.total());
  double ceff = pi.total();
  double previousCeff = 0, previousMatched = 0;
  for (int iteration = 1; iteration <= options.iterationLimit; ++iteration) {
    result.ceff = ceff;
    result.delay = delayTable.value(inputSlew, ceff);
    result.slew = slewTable.value(inputSlew, ceff);
    result.ramp = fitRamp(result.tableResistance, ceff, result.delay, result.slew * arc.header.thresholds.slewDerate,
                          shares);
    result.iterations = iteration;

    // Each load is taken at its own 50% point: the lumped Ceff holds Ceff
    // times the share there, the pi what the same source pushed into it by
    // the time its own pin got there. Matching at the lumped waveform's time
    // instead left Ceff short on resistive nets (design review row 31).
    RampResponse onPi({result.ramp.resistance, result.ramp.duration}, pi);
    double matched = onPi.charge(onPi.pinCrossing(shares.middle)) / shares.middle;

    // The damped step shrinks the error by 1 - damping (1 - slope) per
    // iteration, where slope is how the matched value follows Ceff; the
    // secant takes that slope out (design review row 32)
    double gain = options.damping;
    if (iteration > 1) {
      double slope = (matched - previousMatched) / (ceff - previousCeff);
      double secant = 1 / (1 - slope);
      if (std::isfinite(secant) && secant > 0)
        gain = std::min(secant, options.largestGain);
    }
    previousCeff = ceff;
    previousMatched = matched;
    double next = ceff + gain * (matched - ceff);
    if (converged(ceff, next, options.tolerance))
      return result;
    ceff = next;
  }

  throw NotConverged(what + ": Ceff did not converge in " + std::to_string(options.iterationLimit) +
                     " iterations; last Ceff " + figure(result.ceff) + " F, next " + figure(ceff) + " F, delay " +
                     figure(result.delay) + " s, slew " + figure(result.slew) + " s, Rd " +
                     figure(result.ramp.resistance) + " ohm, ramp start " + figure(result.ramp.start) +
                     " s, duration " + figure(result.ramp.duration) + " s");
}

}  // namespace ubtau::ceff
