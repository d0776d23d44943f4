// Liberty syntax tree, reader and writer
#pragma once

#include <iosfwd>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace ubtau::liberty {

// Every refusal names the file and line, as "FILE:LINE: what".
class LibertyError : public std::runtime_error {
 public:
  LibertyError(const std::string& file, int line, const std::string& what);
  const std::string& file() const { return file_; }
  int line() const { return line_; }

 private:
  std::string file_;
  int line_;
};

// A simple attribute ("name : value;") has one value and complex == false.
// A complex attribute ("name (v1, v2, ...);") keeps its values in order, unquoted.
struct Attribute {
  std::string name;
  std::vector<std::string> values;
  bool complex = false;
  bool quoted = false;  // simple value was written in double quotes
  int line = 0;
};

struct Group {
  std::string type;                // library, cell, pin, timing, cell_rise, ...
  std::vector<std::string> names;  // the arguments in "type (names) {"
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  std::string file;
  int line = 0;

  std::string name() const { return names.empty() ? std::string() : names.front(); }

  const Attribute* attribute(const std::string& attributeName) const;
  std::optional<std::string> simple(const std::string& attributeName) const;
  // Throws LibertyError at this group's line when the attribute is missing.
  std::string require(const std::string& attributeName) const;
  double number(const std::string& attributeName) const;

  std::vector<const Group*> children(const std::string& groupType) const;
  const Group* child(const std::string& groupType, const std::string& groupName = "") const;
  Group* child(const std::string& groupType, const std::string& groupName = "");

  void setSimple(const std::string& attributeName, const std::string& value, bool quoted = false);
  void setComplex(const std::string& attributeName, const std::vector<std::string>& values);
  void removeAttribute(const std::string& attributeName);
  Group& addGroup(const std::string& groupType, const std::vector<std::string>& groupNames = {});
};

Group readLibertyFile(const std::string& path);
Group readLibertyText(const std::string& text, const std::string& file = "<text>");

void writeLiberty(std::ostream& out, const Group& group, int indent = 0);
std::string toLibertyText(const Group& group);

// Number formatting used for every written table and value
std::string formatNumber(double value);

}  // namespace ubtau::liberty
