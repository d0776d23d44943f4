// Running a program to its end, the run folders, and the error of a failed run
#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace ubtau::spice {

class SimulationError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Makes the folder and its parents; an error names the one that failed
void makeFolders(const std::string& path);

// Runs a program with standard output and error in one log. A failed start,
// a signal, a non-zero exit or, when timeoutSeconds is above 0, a run past it
// is a SimulationError naming the log. It returns the kernel's account of the
// finished child.
using Environment = std::vector<std::pair<std::string, std::string>>;
struct ProgramUsage {
  double cpuSeconds = 0;    // user and system
  long peakKilobytes = 0;  // resident
};
ProgramUsage runProgram(const std::vector<std::string>& arguments, const std::string& logPath,
                        const Environment& environment = {}, int timeoutSeconds = 0);

}  // namespace ubtau::spice
