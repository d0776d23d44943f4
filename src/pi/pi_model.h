// Driving-point pi model of an RC tree from its first three admittance moments
#pragma once

#include <stdexcept>
#include <string>

namespace ubtau::pi {

// y1 = total capacitance, y2 < 0, y3 > 0 on every RC tree with resistance.
// SI units (F, F s, F s^2).
struct AdmittanceMoments {
  double y1 = 0, y2 = 0, y3 = 0;
};

// near is the capacitor at the driver, far the one behind the resistance.
// OpenSTA and SPEF call them C2 and C1, the O'Brien and Savarino paper C1
// and C2; the code uses neither.
struct PiModel {
  double near = 0;        // F
  double resistance = 0;  // ohm
  double far = 0;         // F

  // a net with no resistance at all is one capacitor, held in near
  bool lumped() const { return resistance == 0 && far == 0; }
  double total() const { return near + far; }
};

// Moments that no RC tree can have, with the net named
class ImpossibleMoments : public std::invalid_argument {
 public:
  ImpossibleMoments(const std::string& net, const std::string& what);
  const std::string& net() const { return net_; }

 private:
  std::string net_;
};

// resistance = -y3^2 / y2^3, far = y2^2 / y3, near = y1 - far. Only y2 and
// y3 both exactly zero give one capacitor. y1 <= 0, y2 > 0, y3 < 0, one of
// y2 and y3 zero without the other, and a near below zero by more than
// rounding (1e-12 of y1) are refused.
PiModel synthesize(const AdmittanceMoments& moments, const std::string& net);

// The pi's own moments in closed form: y1 = near + far,
// y2 = -resistance far^2, y3 = resistance^2 far^3
AdmittanceMoments admittanceMoments(const PiModel& pi);

// Largest of the three relative differences |a - b| / |b|, with 0 / 0 as 0
double relativeDifference(const AdmittanceMoments& a, const AdmittanceMoments& b);

}  // namespace ubtau::pi
