#include "charact/cell_model.h"

#include <map>
#include <stdexcept>

namespace ubtau::charact {

namespace {

std::string unquote(std::string text) {
  if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
    return text.substr(1, text.size() - 2);
  return text;
}

[[noreturn]] void refuse(const liberty::Group& group, const std::string& what) {
  throw liberty::LibertyError(group.file, group.line, what);
}

}  // namespace

FlipFlopModel::FlipFlopModel(const liberty::Group& cell) : cellName_(cell.name()) {
  const auto* ff = cell.child("ff");
  if (!ff)
    refuse(cell, "cell " + cellName_ + " has no ff group; only flip-flops are characterised so far");
  if (ff->names.size() != 2)
    refuse(*ff, "ff group needs two state variables");
  const std::string state = ff->names[0], stateInverted = ff->names[1];

  auto clockedOn = unquote(ff->require("clocked_on"));
  LogicFunction clock(clockedOn);
  if (clock.variables().size() != 1 || !clock.evaluate({{*clock.variables().begin(), true}}))
    refuse(*ff, "clocked_on \"" + clockedOn + "\": only a plain rising clock pin is supported");
  clock_ = *clock.variables().begin();

  nextState_ = std::make_unique<LogicFunction>(unquote(ff->require("next_state")));
  dataPins_.assign(nextState_->variables().begin(), nextState_->variables().end());

  for (const auto& [attribute, forced] : {std::pair<std::string, bool>{"clear", false}, {"preset", true}}) {
    auto text = ff->simple(attribute);
    if (!text)
      continue;
    LogicFunction function(unquote(*text));
    if (function.variables().size() != 1)
      refuse(*ff, attribute + " must name one pin");
    AsyncPin pin;
    pin.name = *function.variables().begin();
    pin.activeLevel = function.evaluate({{pin.name, true}});
    pin.forcedState = forced;
    asyncPins_.push_back(pin);
  }

  for (const auto* pin : cell.children("pin")) {
    auto direction = unquote(pin->require("direction"));
    if (direction == "input") {
      inputs_.push_back(pin->name());
    } else if (direction == "output") {
      auto function = unquote(pin->require("function"));
      if (function != state && function != stateInverted)
        refuse(*pin, "output " + pin->name() + " function \"" + function + "\" is neither " + state + " nor " +
                         stateInverted);
      outputs_.push_back({pin->name(), function == stateInverted});
    } else {
      refuse(*pin, "pin direction " + direction + " is not supported");
    }
    for (const auto* timing : pin->children("timing")) {
      TimingArc arc;
      arc.pin = pin->name();
      arc.relatedPin = unquote(timing->require("related_pin"));
      arc.timingType = unquote(timing->require("timing_type"));
      arc.timingSense = unquote(timing->simple("timing_sense").value_or(""));
      arcs_.push_back(arc);
    }
  }
  if (outputs_.empty())
    refuse(cell, "cell " + cellName_ + " has no output");
}

bool FlipFlopModel::nextState(const std::vector<bool>& data) const {
  std::map<std::string, bool> values;
  for (size_t i = 0; i < dataPins_.size(); ++i)
    values[dataPins_[i]] = data.at(i);
  return nextState_->evaluate(values);
}

std::vector<std::vector<bool>> FlipFlopModel::assignmentsFor(bool state) const {
  std::vector<std::vector<bool>> result;
  size_t count = size_t(1) << dataPins_.size();
  for (size_t code = 0; code < count; ++code) {
    std::vector<bool> data(dataPins_.size());
    for (size_t i = 0; i < data.size(); ++i)
      data[i] = (code >> i) & 1;
    if (nextState(data) == state)
      result.push_back(data);
  }
  return result;
}

std::vector<std::vector<bool>> FlipFlopModel::sensitisingFor(const std::string& pin) const {
  size_t index = 0;
  while (index < dataPins_.size() && dataPins_[index] != pin)
    ++index;
  if (index == dataPins_.size())
    throw std::runtime_error(pin + " is not a data pin of " + cellName_);
  std::vector<std::vector<bool>> result;
  size_t count = size_t(1) << dataPins_.size();
  for (size_t code = 0; code < count; ++code) {
    std::vector<bool> data(dataPins_.size());
    for (size_t i = 0; i < data.size(); ++i)
      data[i] = (code >> i) & 1;
    if (data[index])
      continue;
    auto flipped = data;
    flipped[index] = true;
    if (nextState(data) == false && nextState(flipped) == true)
      result.push_back(data);
  }
  return result;
}

const AsyncPin& FlipFlopModel::async(const std::string& name) const {
  for (const auto& pin : asyncPins_)
    if (pin.name == name)
      return pin;
  throw std::runtime_error(name + " is not a clear or preset pin of " + cellName_);
}

}  // namespace ubtau::charact
