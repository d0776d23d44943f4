// Input pins: capacitance and internal energy from a pulse that switches no output
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "charact/cell_context.h"
#include "charact/worker.h"
#include "liberty/liberty.h"

namespace ubtau::charact {

// Capacitance is charge over swing and internal energy is the supply's less
// leakage. Each run pulses the pin away from its resting level and back,
// with every other input at rest, and no output may move.
class InputPin {
 public:
  explicit InputPin(const CellContext& cell) : cell_(cell) {}

  struct Point {
    double riseCapacitance = 0, fallCapacitance = 0;  // F
    double risePower = 0, fallPower = 0;              // J
  };

  void load(Worker& worker, const std::string& pin) const;
  Point measure(Worker& worker, const std::string& pin, double slew) const;

  // One job a pin and slew
  void addJobs(std::vector<Job>& jobs, std::ostream& progress);
  void write(liberty::Group& cell) const;

 private:
  bool restsHigh(const std::string& pin) const;

  const CellContext& cell_;
  std::vector<double> slews_;              // library units
  std::vector<std::vector<Point>> points_;  // by input, then slew
};

}  // namespace ubtau::charact
