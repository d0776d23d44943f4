// Liberty boolean functions over pin values
#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>

namespace ubtau::charact {

// Parses the function syntax of Liberty: ! and ' for NOT, & * and a blank
// for AND, | and + for OR, ^ for XOR, parentheses, 0 and 1.
class LogicFunction {
 public:
  explicit LogicFunction(const std::string& text);
  ~LogicFunction();
  LogicFunction(const LogicFunction&) = delete;
  LogicFunction& operator=(const LogicFunction&) = delete;
  LogicFunction(LogicFunction&&) noexcept;
  LogicFunction& operator=(LogicFunction&&) noexcept;

  bool evaluate(const std::map<std::string, bool>& values) const;
  const std::set<std::string>& variables() const { return variables_; }
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::string text_;
  std::unique_ptr<Node> root_;
  std::set<std::string> variables_;
};

}  // namespace ubtau::charact
