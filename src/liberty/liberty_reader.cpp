// Liberty syntax tree and reader
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>

#include "liberty/liberty.h"

namespace ubtau::liberty {

LibertyError::LibertyError(const std::string& file, int line, const std::string& what)
    : std::runtime_error(file + ":" + std::to_string(line) + ": " + what), file_(file), line_(line) {}

namespace {

bool isTableList(const std::string& attributeName) {
  return attributeName == "values" || attributeName.rfind("index_", 0) == 0;
}

std::string describe(const Group& group) {
  std::string text = group.type + " (";
  for (size_t i = 0; i < group.names.size(); ++i) text += (i ? ", " : "") + group.names[i];
  return text + ")";
}

}  // namespace

// Group access

const Attribute* Group::attribute(const std::string& attributeName) const {
  for (const Attribute& attr : attributes)
    if (attr.name == attributeName) return &attr;
  return nullptr;
}

std::optional<std::string> Group::simple(const std::string& attributeName) const {
  const Attribute* attr = attribute(attributeName);
  if (!attr || attr->complex || attr->values.empty()) return std::nullopt;
  return attr->values.front();
}

std::string Group::require(const std::string& attributeName) const {
  const Attribute* attr = attribute(attributeName);
  if (!attr) throw LibertyError(file, line, describe(*this) + " has no attribute '" + attributeName + "'");
  if (attr->complex || attr->values.size() != 1)
    throw LibertyError(file, attr->line, "attribute '" + attributeName + "' is not a simple attribute");
  return attr->values.front();
}

double Group::number(const std::string& attributeName) const {
  std::string text = require(attributeName);
  const char* begin = text.c_str();
  char* end = nullptr;
  double value = std::strtod(begin, &end);
  while (end && std::isspace(static_cast<unsigned char>(*end))) ++end;
  if (end == begin || *end != '\0' || !std::isfinite(value))
    throw LibertyError(file, attribute(attributeName)->line,
                       "attribute '" + attributeName + "' value '" + text + "' is not a number");
  return value;
}

std::vector<const Group*> Group::children(const std::string& groupType) const {
  std::vector<const Group*> found;
  for (const Group& group : groups)
    if (group.type == groupType) found.push_back(&group);
  return found;
}

const Group* Group::child(const std::string& groupType, const std::string& groupName) const {
  for (const Group& group : groups)
    if (group.type == groupType && (groupName.empty() || group.name() == groupName)) return &group;
  return nullptr;
}

Group* Group::child(const std::string& groupType, const std::string& groupName) {
  return const_cast<Group*>(static_cast<const Group&>(*this).child(groupType, groupName));
}

// Group editing

void Group::setSimple(const std::string& attributeName, const std::string& value, bool quoted) {
  for (Attribute& attr : attributes) {
    if (attr.name == attributeName) {
      attr.values = {value};
      attr.complex = false;
      attr.quoted = quoted;
      return;
    }
  }
  attributes.push_back(Attribute{attributeName, {value}, false, quoted, 0});
}

void Group::setComplex(const std::string& attributeName, const std::vector<std::string>& values) {
  bool quoted = isTableList(attributeName);
  for (Attribute& attr : attributes) {
    if (attr.name == attributeName) {
      attr.values = values;
      attr.complex = true;
      attr.quoted = quoted;
      return;
    }
  }
  attributes.push_back(Attribute{attributeName, values, true, quoted, 0});
}

void Group::removeAttribute(const std::string& attributeName) {
  attributes.erase(std::remove_if(attributes.begin(), attributes.end(),
                                  [&](const Attribute& attr) { return attr.name == attributeName; }),
                   attributes.end());
}

Group& Group::addGroup(const std::string& groupType, const std::vector<std::string>& groupNames) {
  Group group;
  group.type = groupType;
  group.names = groupNames;
  group.file = file;
  groups.push_back(std::move(group));
  return groups.back();
}

// Reader

namespace {

bool isWordChar(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '-' || c == '[' ||
         c == ']' || c == '$';
}

std::string trimmed(const std::string& text) {
  size_t first = text.find_first_not_of(" \t\r\f\v");
  if (first == std::string::npos) return std::string();
  size_t last = text.find_last_not_of(" \t\r\f\v");
  return text.substr(first, last - first + 1);
}

class Parser {
 public:
  Parser(const std::string& text, const std::string& file) : text_(text), file_(file) {}

  Group top() {
    skipBlank(true);
    if (atEnd()) throw error(line_, "no group found");
    if (!isWordChar(peek())) throw error(line_, std::string("unexpected '") + peek() + "'");

    int line = line_;
    std::string type = word();
    skipBlank(true);
    if (atEnd() || peek() != '(') throw error(line, "expected '(' after '" + type + "'");
    bool quoted = false;
    std::vector<std::string> names = list(line, quoted);
    skipBlank(true);
    if (atEnd() || peek() != '{') throw error(line, "expected '{' after group '" + type + "'");
    ++pos_;

    Group group = open(type, std::move(names), line);
    skipBlank(true);
    if (!atEnd()) throw error(line_, "unexpected text after the end of group '" + type + "'");
    return group;
  }

 private:
  bool atEnd() const { return pos_ >= text_.size(); }
  char peek() const { return text_[pos_]; }
  char peekAt(size_t offset) const { return pos_ + offset < text_.size() ? text_[pos_ + offset] : '\0'; }

  LibertyError error(int line, const std::string& what) const { return LibertyError(file_, line, what); }

  // Whitespace, comments and backslash-newline; a bare newline only when allowed
  void skipBlank(bool newlines) {
    while (!atEnd()) {
      char c = peek();
      if (c == '\n') {
        if (!newlines) return;
        ++line_;
        ++pos_;
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
        ++pos_;
      } else if (c == '\\') {
        size_t next = continuationEnd();
        if (next == 0) return;
        pos_ = next;
        ++line_;
      } else if (c == '/' && peekAt(1) == '*') {
        int start = line_;
        size_t close = text_.find("*/", pos_ + 2);
        if (close == std::string::npos) throw error(start, "comment is not closed");
        line_ += static_cast<int>(std::count(text_.begin() + pos_, text_.begin() + close, '\n'));
        pos_ = close + 2;
      } else if (c == '/' && peekAt(1) == '/') {
        while (!atEnd() && peek() != '\n') ++pos_;
      } else {
        return;
      }
    }
  }

  // Position after a backslash-newline at pos_, or 0 when there is none
  size_t continuationEnd() const {
    size_t next = pos_ + 1;
    while (next < text_.size() && (text_[next] == ' ' || text_[next] == '\t' || text_[next] == '\r')) ++next;
    return next < text_.size() && text_[next] == '\n' ? next + 1 : 0;
  }

  std::string word() {
    size_t start = pos_;
    while (!atEnd() && isWordChar(peek())) ++pos_;
    return text_.substr(start, pos_ - start);
  }

  // Raw contents between double quotes; escapes and continuations are kept as written
  std::string quotedString() {
    int start = line_;
    size_t begin = ++pos_;
    while (!atEnd() && peek() != '"') {
      if (peek() == '\\' && pos_ + 1 < text_.size()) {
        if (text_[pos_ + 1] == '\n') ++line_;
        pos_ += 2;
        continue;
      }
      if (peek() == '\n') ++line_;
      ++pos_;
    }
    if (atEnd()) throw error(start, "string is not closed");
    return text_.substr(begin, pos_++ - begin);
  }

  // Unquoted text up to any of the stop characters, a newline or a comment
  std::string bare(const char* stops) {
    size_t start = pos_;
    while (!atEnd()) {
      char c = peek();
      if (c == '\n' || std::strchr(stops, c)) break;
      if (c == '\\' && continuationEnd() != 0) break;
      if (c == '/' && (peekAt(1) == '*' || peekAt(1) == '/')) break;
      ++pos_;
    }
    return trimmed(text_.substr(start, pos_ - start));
  }

  std::vector<std::string> list(int line, bool& quoted) {
    std::vector<std::string> values;
    ++pos_;
    skipBlank(true);
    if (!atEnd() && peek() == ')') {
      ++pos_;
      return values;
    }
    for (;;) {
      skipBlank(true);
      if (atEnd()) throw error(line, "missing ')'");
      if (peek() == '"') {
        values.push_back(quotedString());
        quoted = true;
      } else {
        std::string value = bare(",(){};\"");
        if (value.empty()) throw error(line_, std::string("unexpected '") + peek() + "' in list");
        values.push_back(std::move(value));
      }
      skipBlank(true);
      if (atEnd()) throw error(line, "missing ')'");
      if (peek() == ')') {
        ++pos_;
        return values;
      }
      if (peek() != ',') throw error(line, "missing ')'");
      ++pos_;
    }
  }

  Group open(std::string type, std::vector<std::string> names, int line) {
    Group group;
    group.type = std::move(type);
    group.names = std::move(names);
    group.file = file_;
    group.line = line;
    body(group);
    return group;
  }

  void body(Group& group) {
    for (;;) {
      skipBlank(true);
      if (atEnd()) throw error(group.line, "group '" + describe(group) + "' is not closed by '}'");
      if (peek() == '}') {
        ++pos_;
        return;
      }
      if (!isWordChar(peek())) throw error(line_, std::string("unexpected '") + peek() + "'");

      int line = line_;
      std::string name = word();
      skipBlank(true);
      if (atEnd()) throw error(line, "expected ':' or '(' after '" + name + "'");

      if (peek() == ':') {
        ++pos_;
        group.attributes.push_back(simpleAttribute(std::move(name), line));
        continue;
      }
      if (peek() != '(') throw error(line, "expected ':' or '(' after '" + name + "'");

      bool quoted = false;
      std::vector<std::string> values = list(line, quoted);
      skipBlank(true);
      if (!atEnd() && peek() == '{') {
        ++pos_;
        group.groups.push_back(open(std::move(name), std::move(values), line));
        continue;
      }
      if (atEnd() || peek() != ';') throw error(line, "missing ';' after attribute '" + name + "'");
      ++pos_;
      group.attributes.push_back(Attribute{std::move(name), std::move(values), true, quoted, line});
    }
  }

  Attribute simpleAttribute(std::string name, int line) {
    Attribute attr{std::move(name), {}, false, false, line};
    skipBlank(false);
    if (!atEnd() && peek() == '"') {
      attr.values.push_back(quotedString());
      attr.quoted = true;
    } else {
      std::string value = bare(";{}\"");
      if (value.empty()) throw error(line, "attribute '" + attr.name + "' has no value");
      attr.values.push_back(std::move(value));
    }
    skipBlank(true);
    if (atEnd() || peek() != ';') throw error(line, "missing ';' after attribute '" + attr.name + "'");
    ++pos_;
    return attr;
  }

  const std::string& text_;
  const std::string& file_;
  size_t pos_ = 0;
  int line_ = 1;
};

}  // namespace

Group readLibertyText(const std::string& text, const std::string& file) {
  return Parser(text, file).top();
}

Group readLibertyFile(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw LibertyError(path, 0, "cannot open file");
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return readLibertyText(buffer.str(), path);
}

}  // namespace ubtau::liberty
