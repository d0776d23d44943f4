// Minimum pulse width of the clock, high and low, and of a clear or preset pin
#pragma once

#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include "charact/cell_context.h"
#include "charact/search.h"
#include "charact/worker.h"
#include "liberty/liberty.h"

namespace ubtau::charact {

// The longest width at each slew over the side states (`values` by state,
// then slew) and the state it came from; ties keep the first state. No
// state, or states of unequal length, is an error.
struct LongestWidths {
  std::vector<double> widths;
  std::vector<size_t> states;
};
LongestWidths longestWidths(const std::vector<std::vector<double>>& values);

// A pulse passes when the outputs take the value it captures (the clock) or
// forces (the pin), by the push-out test of search.h against the widest
// pulse searched. A pulse narrower than its ramp is a runt of the same 50%
// width (pulseShape). A clock pulse is searched capturing 0 and capturing 1,
// the flop set to the other value by an earlier capture; a clear or preset
// pulse in every side state of the clock and data, as the delay tables run
// them. Each table keeps the longest width at each slew.
class PulseWidth {
 public:
  explicit PulseWidth(const CellContext& cell) : cell_(cell) {}

  // The clock pulse deck starts from the first clear or preset pin
  void loadClock(Worker& worker) const;
  void loadAsync(Worker& worker, const AsyncPin& pin) const;
  // The pass test of a clock pulse capturing `value` at one slew
  PointTest clockPulseTest(Worker& worker, bool high, bool value, double slew) const;
  // Each search starts from `guess` when one is given
  double clockPulse(Worker& worker, bool high, bool value, double slew,
                    std::optional<double> guess = std::nullopt) const;
  static std::string capturing(bool value);  // "capturing 0"
  // The clock and data held while the pin pulses: the clock low, then high,
  // each with every data value in turn
  struct SideState {
    bool clock = false;
    std::vector<bool> data;
  };
  std::vector<SideState> sideStates() const;
  std::string sideState(const SideState& state) const;  // "CLK=1,D=0"
  PointTest asyncPulseTest(Worker& worker, const AsyncPin& pin, const SideState& state, double slew) const;
  double asyncPulse(Worker& worker, const AsyncPin& pin, const SideState& state, double slew,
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
    // s, by side state (the captured value, 0 then 1, for the clock), then slew
    std::vector<std::vector<double>> values;
  };

  const CellContext& cell_;
  std::vector<double> slews_;  // library units
  std::vector<Table> tables_;
};

}  // namespace ubtau::charact
