#pragma once

#include <string>
#include <vector>

namespace sm::pool {

// absolute path of a program, searched on PATH when the name has no slash
std::string find_program(const std::string &name);

struct Finished {
  int status = 0;             // as from wait4
  double cpu_seconds = 0.0;   // user+system of the child
};

// runs argv in folder with stdout and stderr into log_path, and waits for it
Finished run_logged(const std::vector<std::string> &argv, const std::string &folder,
                    const std::string &log_path, const std::vector<std::string> &environment);

// runs argv and returns what it printed on stdout and stderr
std::string run_captured(const std::vector<std::string> &argv, int &status);

// "exited with status N" or "was killed by signal N"
std::string describe_status(int status);

std::string read_text(const std::string &path);
void write_text(const std::string &path, const std::string &text);

}  // namespace sm::pool
