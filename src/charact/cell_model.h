// A sequential cell as the characteriser sees it, from our Liberty template
#pragma once

#include <memory>
#include <string>
#include <vector>

#include "charact/logic.h"
#include "liberty/liberty.h"

namespace ubtau::charact {

struct OutputPin {
  std::string name;
  bool inverted = false;  // function is the second ff variable (IQN)
};

// A clear or preset pin: one input whose active level forces the state.
struct AsyncPin {
  std::string name;
  bool activeLevel = false;  // the level that asserts it
  bool forcedState = false;  // IQ while asserted: 0 for clear, 1 for preset
};

// A timing group of the template, with the pin that owns it.
struct TimingArc {
  std::string pin;
  std::string relatedPin;
  std::string timingType;
  std::string timingSense;
};

// An edge-triggered flip-flop described by an ff group. Data pins are the
// variables of next_state; side states are their assignments.
class FlipFlopModel {
 public:
  FlipFlopModel(const liberty::Group& cell);

  const std::string& cellName() const { return cellName_; }
  const std::string& clock() const { return clock_; }
  const std::vector<std::string>& dataPins() const { return dataPins_; }
  const std::vector<AsyncPin>& asyncPins() const { return asyncPins_; }
  const std::vector<OutputPin>& outputs() const { return outputs_; }
  const std::vector<std::string>& inputs() const { return inputs_; }
  const std::vector<TimingArc>& arcs() const { return arcs_; }

  bool nextState(const std::vector<bool>& data) const;
  // Every assignment of the data pins for which next_state is `state`
  std::vector<std::vector<bool>> assignmentsFor(bool state) const;
  // Assignments of the other data pins under which `pin` alone decides next_state
  std::vector<std::vector<bool>> sensitisingFor(const std::string& pin) const;
  const AsyncPin& async(const std::string& name) const;

 private:
  std::string cellName_;
  std::string clock_;
  std::vector<std::string> dataPins_;
  std::unique_ptr<LogicFunction> nextState_;
  std::vector<AsyncPin> asyncPins_;
  std::vector<OutputPin> outputs_;
  std::vector<std::string> inputs_;
  std::vector<TimingArc> arcs_;
};

}  // namespace ubtau::charact
