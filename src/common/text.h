#pragma once

#include <string>
#include <vector>

namespace unceff {

std::string trim(const std::string &text);
std::vector<std::string> split(const std::string &text, char separator);
std::vector<std::string> splitWords(const std::string &text);
bool startsWith(const std::string &text, const std::string &prefix);
std::string lower(std::string text);
std::string readFile(const std::string &path);
// Writes through a temporary file and a rename, so that a reader never sees half a file.
void writeFileAtomic(const std::string &path, const std::string &text);
// Expands $NAME and ${NAME}; an unset variable is an error.
std::string expandVariables(const std::string &text);

// A word for /bin/sh, in single quotes
std::string shellQuoted(const std::string &text);

// Runs an OpenSTA script with `sta -no_init -no_splash -exit`, its output to log. A missing sta or a non-zero exit
// is an Error naming the log.
void runStaScript(const std::string &script, const std::string &log);
double parseNumber(const std::string &text, const std::string &where);
std::string formatNumber(double value, int digits = 6);
// FNV-1a over the text, as 16 hex digits.
std::string hashText(const std::string &text);
// "A, B and C"
std::string listOf(const std::vector<std::string> &names);

} // namespace unceff
