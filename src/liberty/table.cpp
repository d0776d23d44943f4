// NLDM tables and their lookup
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <stdexcept>

#include "liberty/table.h"

namespace ubtau::liberty {

namespace {

bool isBlank(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\\'; }

// One quoted row or list, "0.1, 0.2, 0.3", into numbers
std::vector<double> parseRow(const std::string& text, const Group& table, const std::string& attributeName) {
  std::vector<double> numbers;
  size_t start = 0;
  for (;;) {
    size_t comma = text.find(',', start);
    size_t end = comma == std::string::npos ? text.size() : comma;
    size_t first = start;
    size_t last = end;
    while (first < last && isBlank(text[first])) ++first;
    while (last > first && isBlank(text[last - 1])) --last;

    std::string item = text.substr(first, last - first);
    char* stop = nullptr;
    double value = std::strtod(item.c_str(), &stop);
    if (item.empty() || *stop != '\0' || !std::isfinite(value))
      throw LibertyError(table.file, table.line,
                         table.type + ": " + attributeName + " entry '" + item + "' is not a number");
    numbers.push_back(value);

    if (comma == std::string::npos) return numbers;
    start = comma + 1;
  }
}

std::vector<double> parseList(const Attribute& attr, const Group& table) {
  std::vector<double> numbers;
  for (const std::string& text : attr.values) {
    std::vector<double> row = parseRow(text, table, attr.name);
    numbers.insert(numbers.end(), row.begin(), row.end());
  }
  return numbers;
}

void checkRising(const std::vector<double>& index, const Group& table, const std::string& attributeName) {
  for (size_t i = 1; i < index.size(); ++i)
    if (!(index[i] > index[i - 1]))
      throw LibertyError(table.file, table.line, table.type + ": " + attributeName + " does not rise at entry " +
                                                     std::to_string(i + 1));
}

std::string joined(const std::vector<double>& numbers, size_t begin, size_t end) {
  std::string text;
  for (size_t i = begin; i < end; ++i) text += (i > begin ? ", " : "") + formatNumber(numbers[i]);
  return text;
}

}  // namespace

Table readTable(const Group& tableGroup, const Group* tableTemplate) {
  auto axis = [&](const std::string& attributeName) -> const Attribute* {
    if (const Attribute* own = tableGroup.attribute(attributeName)) return own;
    return tableTemplate ? tableTemplate->attribute(attributeName) : nullptr;
  };

  if (axis("index_3"))
    throw LibertyError(tableGroup.file, tableGroup.line, tableGroup.type + ": three-dimensional tables are not supported");

  const Attribute* valuesAttribute = tableGroup.attribute("values");
  if (!valuesAttribute || !valuesAttribute->complex)
    throw LibertyError(tableGroup.file, tableGroup.line, tableGroup.type + ": table has no values");

  std::vector<std::vector<double>> rows;
  for (const std::string& text : valuesAttribute->values) rows.push_back(parseRow(text, tableGroup, "values"));

  Table table;
  if (const Attribute* index1 = axis("index_1")) table.index1 = parseList(*index1, tableGroup);
  if (const Attribute* index2 = axis("index_2")) table.index2 = parseList(*index2, tableGroup);

  // The kit gives some one-dimensional tables (GCLK of the clock gates) a
  // two-dimensional template and only index_1. Drop the template's index_2
  // when the values form exactly one row over the group's own index_1.
  if (tableGroup.attribute("index_1") && !tableGroup.attribute("index_2") && !table.index2.empty() &&
      rows.size() == 1 && rows.front().size() == table.index1.size())
    table.index2.clear();

  if (table.index1.empty() && !table.index2.empty())
    throw LibertyError(tableGroup.file, tableGroup.line, tableGroup.type + ": index_2 given without index_1");
  checkRising(table.index1, tableGroup, "index_1");
  checkRising(table.index2, tableGroup, "index_2");

  // sizes against the indices
  for (const std::vector<double>& row : rows) table.values.insert(table.values.end(), row.begin(), row.end());
  bool rowsMatch = true;
  if (!table.index2.empty() && rows.size() > 1) {
    rowsMatch = rows.size() == table.index1.size();
    for (const std::vector<double>& row : rows) rowsMatch = rowsMatch && row.size() == table.index2.size();
  }
  if (!rowsMatch || table.values.size() != table.rows() * table.columns()) {
    std::string what = tableGroup.type + ": " + std::to_string(table.values.size()) + " values in " +
                       std::to_string(rows.size()) + " rows do not fit a " + std::to_string(table.rows()) + " x " +
                       std::to_string(table.columns()) + " table";
    if (!tableTemplate && !tableGroup.name().empty() && tableGroup.name() != "scalar")
      what += " (template '" + tableGroup.name() + "' not given)";
    throw LibertyError(tableGroup.file, tableGroup.line, what);
  }
  return table;
}

Group tableGroup(const std::string& groupType, const std::string& templateName, const Table& table) {
  Group group;
  group.type = groupType;
  if (!templateName.empty()) group.names = {templateName};

  if (!table.index1.empty()) group.setComplex("index_1", {joined(table.index1, 0, table.index1.size())});
  if (!table.index2.empty()) group.setComplex("index_2", {joined(table.index2, 0, table.index2.size())});

  std::vector<std::string> rows;
  if (table.index2.empty()) {
    rows.push_back(joined(table.values, 0, table.values.size()));
  } else {
    for (size_t i = 0; i < table.rows(); ++i)
      rows.push_back(joined(table.values, i * table.columns(), (i + 1) * table.columns()));
  }
  group.setComplex("values", rows);
  return group;
}

// Lookup

namespace {

struct Bracket {
  size_t low = 0;
  size_t high = 0;
  double fraction = 0;
  bool outside = false;
};

// Segment holding x, or the edge segment nearest to it when x is off the grid
Bracket bracket(const std::vector<double>& index, double x) {
  Bracket found;
  if (index.size() < 2) return found;

  size_t last = index.size() - 1;
  size_t upper = static_cast<size_t>(std::upper_bound(index.begin(), index.end(), x) - index.begin());
  found.high = std::clamp<size_t>(upper, 1, last);
  found.low = found.high - 1;
  found.fraction = (x - index[found.low]) / (index[found.high] - index[found.low]);
  found.outside = x < index.front() || x > index.back();
  return found;
}

std::string range(const std::string& axisName, double x, const std::vector<double>& index) {
  return axisName + " value " + formatNumber(x) + " is outside [" + formatNumber(index.front()) + ", " +
         formatNumber(index.back()) + "]";
}

}  // namespace

TableLookup::TableLookup(const Table& table, Extrapolation extrapolation, std::string what)
    : table_(table), extrapolation_(extrapolation), what_(std::move(what)) {
  if (table.index1.empty() && !table.index2.empty())
    throw std::invalid_argument(what_ + ": index_2 given without index_1");
  if (table.values.size() != table.rows() * table.columns())
    throw std::invalid_argument(what_ + ": value count does not match the indices");
  for (const std::vector<double>* index : {&table.index1, &table.index2})
    for (size_t i = 1; i < index->size(); ++i)
      if (!((*index)[i] > (*index)[i - 1])) throw std::invalid_argument(what_ + ": index does not rise");
}

double TableLookup::value(double x1, double x2) {
  bool twoDimensional = table_.index2.size() > 1;
  if (std::isnan(x1) || (twoDimensional && std::isnan(x2))) throw OutOfGrid(what_ + ": lookup at NaN");

  Bracket b1 = bracket(table_.index1, x1);
  Bracket b2 = bracket(table_.index2, x2);

  if (b1.outside || b2.outside) {
    if (extrapolation_ == Extrapolation::refuse) {
      std::string message = what_ + ": ";
      if (b1.outside) message += range("index_1", x1, table_.index1);
      if (b1.outside && b2.outside) message += ", ";
      if (b2.outside) message += range("index_2", x2, table_.index2);
      throw OutOfGrid(message);
    }
    ++extrapolations_;
  }

  // Fractions outside [0, 1] extend the edge segment linearly
  double t = b1.fraction;
  double u = b2.fraction;
  return (1 - t) * (1 - u) * table_.at(b1.low, b2.low) + t * (1 - u) * table_.at(b1.high, b2.low) +
         (1 - t) * u * table_.at(b1.low, b2.high) + t * u * table_.at(b1.high, b2.high);
}

}  // namespace ubtau::liberty
