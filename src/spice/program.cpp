#include "spice/program.h"

#include <chrono>
#include <cerrno>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <sstream>
#include <fcntl.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace ubtau::spice {

void makeFolders(const std::string& path) {
  std::string partial;
  std::istringstream parts(path);
  std::string part;
  if (!path.empty() && path[0] == '/')
    partial = "/";
  while (std::getline(parts, part, '/')) {
    if (part.empty())
      continue;
    partial += part + "/";
    if (mkdir(partial.c_str(), 0755) != 0 && errno != EEXIST)
      throw SimulationError("cannot create " + partial + ": " + std::strerror(errno));
  }
}

ProgramUsage runProgram(const std::vector<std::string>& arguments, const std::string& logPath,
                        const Environment& environment, int timeoutSeconds) {
  pid_t child = fork();
  if (child < 0)
    throw SimulationError("cannot start " + arguments[0]);
  if (child == 0) {
    for (const auto& [name, value] : environment)
      setenv(name.c_str(), value.c_str(), 1);
    int output = open(logPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (output < 0 || dup2(output, 1) < 0 || dup2(output, 2) < 0)
      _exit(127);
    std::vector<char*> argv;
    for (const auto& argument : arguments)
      argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);
    execvp(argv[0], argv.data());
    _exit(127);
  }

  auto deadline = std::chrono::steady_clock::now() + std::chrono::seconds(timeoutSeconds);
  int status = 0;
  struct rusage usage {};
  while (true) {
    pid_t done = wait4(child, &status, timeoutSeconds > 0 ? WNOHANG : 0, &usage);
    if (done == child)
      break;
    if (done < 0 && errno != EINTR)
      throw SimulationError("lost " + arguments[0] + ", see " + logPath);
    if (timeoutSeconds > 0 && std::chrono::steady_clock::now() > deadline) {
      kill(child, SIGKILL);
      waitpid(child, &status, 0);
      throw SimulationError(arguments[0] + " timed out after " + std::to_string(timeoutSeconds) + " s, see " +
                            logPath);
    }
    if (timeoutSeconds > 0)
      std::this_thread::sleep_for(std::chrono::milliseconds(20));
  }
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw SimulationError(arguments[0] + " failed (exit " + std::to_string(WIFEXITED(status) ? WEXITSTATUS(status) : -1) +
                          "), see " + logPath);

  ProgramUsage result;
  result.cpuSeconds =
      usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
  result.peakKilobytes = usage.ru_maxrss;
  return result;
}

}  // namespace ubtau::spice
