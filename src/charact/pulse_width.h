// Minimum pulse width of the clock, high and low, and of a clear or preset pin
#pragma once

#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include "charact/cell_context.h"
#include "charact/worker.h"
#include "liberty/liberty.h"

namespace ubtau::charact {

// A pulse passes when the outputs take the value it captures (the clock) or
// forces (the pin), by the push-out test of search.h against the widest
// pulse searched. A pulse narrower than its ramp is a runt of the same 50%
// width (pulseShape).
class PulseWidth {
 public:
  explicit PulseWidth(const CellContext& cell) : cell_(cell) {}

  // The clock pulse deck sets the state with the first clear or preset pin
  void loadClock(Worker& worker) const;
  void loadAsync(Worker& worker, const AsyncPin& pin) const;
  // Each search starts from `guess` when one is given
  double clockPulse(Worker& worker, bool high, double slew, std::optional<double> guess = std::nullopt) const;
  double asyncPulse(Worker& worker, const AsyncPin& pin, double slew,
                    std::optional<double> guess = std::nullopt) const;

  // One job a slew of every min_pulse_width table
  void addJobs(std::vector<Job>& jobs, std::ostream& progress);
  void write(liberty::Group& cell) const;

 private:
  struct Table {
    std::string pin;
    std::string related;
    bool clock = false;
    bool high = false;  // of the clock; a pin's pulse asserts it
    std::string type;   // rise_constraint, fall_constraint
    std::vector<double> values;  // s, by slew
  };

  const CellContext& cell_;
  std::vector<double> slews_;  // library units
  std::vector<Table> tables_;
};

}  // namespace ubtau::charact
