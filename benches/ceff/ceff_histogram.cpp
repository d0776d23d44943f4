// Prints the ceff bench's signed error ratios as histograms per corner, cell and arc class
#include <exception>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "histogram.h"
#include "proof_deck.h"

using namespace ubtau::ceffbench;

namespace {

const char* const usage =
    "usage: ceff_histogram ROWS.csv... [--driver stage|thevenin] [--other-load ceff|light] [--cells a,b]";

struct UsageError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

Driver driverOption(const std::string& name) {
  for (Driver driver : drivers())
    if (driverName(driver) == name)
      return driver;
  throw UsageError("--driver takes stage or thevenin, not '" + name + "'");
}

OtherLoad otherLoadOption(const std::string& name) {
  for (OtherLoad load : {OtherLoad::ceff, OtherLoad::light})
    if (otherLoadName(load) == name)
      return load;
  throw UsageError("--other-load takes ceff or light, not '" + name + "'");
}

std::vector<std::string> cellsOption(const std::string& text) {
  try {
    return parseCellList(text);
  } catch (const std::invalid_argument& error) {
    throw UsageError(error.what());
  }
}

}  // namespace

int main(int argc, char** argv) {
  try {
    std::vector<std::string> paths;
    Driver driver = Driver::stage;
    OtherLoad otherLoad = OtherLoad::ceff;
    std::vector<std::string> cells;

    // Arguments
    for (int i = 1; i < argc; ++i) {
      std::string argument = argv[i];
      auto takeValue = [&](const std::string& option) -> std::string {
        if (argument.compare(0, option.size() + 1, option + "=") == 0)
          return argument.substr(option.size() + 1);
        if (i + 1 >= argc)
          throw UsageError(option + " needs a value");
        return argv[++i];
      };
      if (argument == "-h" || argument == "--help") {
        std::cout << usage << "\n";
        return 0;
      }
      if (argument == "--driver" || argument.rfind("--driver=", 0) == 0)
        driver = driverOption(takeValue("--driver"));
      else if (argument == "--other-load" || argument.rfind("--other-load=", 0) == 0)
        otherLoad = otherLoadOption(takeValue("--other-load"));
      else if (argument == "--cells" || argument.rfind("--cells=", 0) == 0)
        cells = cellsOption(takeValue("--cells"));
      else if (argument.rfind("-", 0) == 0)
        throw UsageError("unknown option " + argument);
      else
        paths.push_back(argument);
    }
    if (paths.empty())
      throw UsageError("no rows file given");

    // Histograms, of every cell that a kept row names unless --cells says
    auto read = readRowsFiles(paths, driver, otherLoad);
    if (cells.empty())
      cells = cellsOf(read);
    if (cells.empty())
      throw std::runtime_error("no " + driverName(driver) + " driver, " + otherLoadName(otherLoad) +
                               " other load row in any file");
    std::vector<CornerHistograms> corners;
    for (const auto& corner : read)
      corners.push_back(cornerHistograms(corner, cells));
    std::cout << renderHistograms(corners) << std::flush;
    if (!std::cout)
      throw std::runtime_error("cannot write to standard output");
    return 0;
  } catch (const UsageError& error) {
    std::cerr << "ceff_histogram: " << error.what() << " (" << usage << ")\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "ceff_histogram: " << error.what() << "\n";
    return 1;
  }
}
