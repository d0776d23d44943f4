#include "pi/pi_model.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace ubtau::pi {

ImpossibleMoments::ImpossibleMoments(const std::string& net, const std::string& what)
    : std::invalid_argument("net " + net + ": " + what), net_(net) {}

namespace {

std::string number(double value) {
  std::ostringstream text;
  text.precision(6);
  text << value;
  return text.str();
}

std::string values(const AdmittanceMoments& moments) {
  std::ostringstream text;
  text.precision(6);
  text << "y1 = " << moments.y1 << ", y2 = " << moments.y2 << ", y3 = " << moments.y3;
  return text.str();
}

}  // namespace

PiModel synthesize(const AdmittanceMoments& moments, const std::string& net) {
  const auto& [y1, y2, y3] = moments;
  if (!std::isfinite(y1) || !std::isfinite(y2) || !std::isfinite(y3))
    throw ImpossibleMoments(net, "admittance moments are not finite (" + values(moments) + ")");
  if (!(y1 > 0))
    throw ImpossibleMoments(net, "a net with no capacitance (y1 <= 0) has no pi (" + values(moments) + ")");
  if (y2 > 0)
    throw ImpossibleMoments(net, "no RC tree has y2 > 0 (" + values(moments) + ")");
  if (y3 < 0)
    throw ImpossibleMoments(net, "no RC tree has y3 < 0 (" + values(moments) + ")");

  // no resistance at all
  if (y2 == 0 && y3 == 0)
    return {y1, 0, 0};
  if (y2 == 0 || y3 == 0)
    throw ImpossibleMoments(net, "only one of y2 and y3 is zero (" + values(moments) + ")");

  PiModel pi;
  pi.resistance = -(y3 * y3) / (y2 * y2 * y2);
  pi.far = (y2 * y2) / y3;
  pi.near = y1 - pi.far;

  // A net with nothing at the driver side gives a near capacitance of zero
  // less a few units of rounding, which is kept as zero
  if (pi.near < 0 && pi.near >= -1e-12 * y1)
    pi.near = 0;
  if (pi.near < 0)
    throw ImpossibleMoments(net, "the far capacitance " + number(pi.far) + " F exceeds y1 (" +
                                     values(moments) + ")");
  return pi;
}

AdmittanceMoments admittanceMoments(const PiModel& pi) {
  return {pi.near + pi.far, -pi.resistance * pi.far * pi.far, pi.resistance * pi.resistance * pi.far * pi.far * pi.far};
}

double relativeDifference(const AdmittanceMoments& a, const AdmittanceMoments& b) {
  auto relative = [](double x, double y) {
    if (x == y)
      return 0.0;
    double difference = std::abs(x - y) / std::abs(y);
    return std::isfinite(difference) ? difference : HUGE_VAL;
  };
  return std::max({relative(a.y1, b.y1), relative(a.y2, b.y2), relative(a.y3, b.y3)});
}

}  // namespace ubtau::pi
