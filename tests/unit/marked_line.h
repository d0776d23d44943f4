// The line of a test text that carries the marker "// refused"
#pragma once

#include <sstream>
#include <string>

namespace ubtau::samples {

// 0 when no line is marked
inline int markedLine(const std::string& text) {
  std::istringstream lines(text);
  std::string line;
  for (int number = 1; std::getline(lines, line); ++number)
    if (line.find("// refused") != std::string::npos)
      return number;
  return 0;
}

}  // namespace ubtau::samples
