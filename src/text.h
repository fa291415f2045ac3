#pragma once

#include <string>
#include <vector>

namespace anstick {

std::string strip_comment(const std::string& line);
std::vector<std::string> split_words(const std::string& line);
std::vector<std::string> split(const std::string& text, char separator);
bool parse_integer(const std::string& word, long long& value);
bool parse_decimal(const std::string& word, double& value);
// decimal micrometres to grid units, exact or fails
bool parse_um(const std::string& word, long long& grid_units);

}  // namespace anstick
