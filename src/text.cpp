#include "text.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>

namespace anstick {

std::string strip_comment(const std::string& line) {
    auto hash = line.find('#');
    return hash == std::string::npos ? line : line.substr(0, hash);
}

std::vector<std::string> split_words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word) words.push_back(word);
    return words;
}

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::string part;
    std::istringstream in(text);
    while (std::getline(in, part, separator)) parts.push_back(part);
    if (!text.empty() && text.back() == separator) parts.push_back("");
    return parts;
}

bool parse_integer(const std::string& word, long long& value) {
    if (word.empty()) return false;
    size_t start = (word[0] == '-' || word[0] == '+') ? 1 : 0;
    if (start == word.size()) return false;
    for (size_t i = start; i < word.size(); ++i)
        if (!std::isdigit(static_cast<unsigned char>(word[i]))) return false;
    value = std::strtoll(word.c_str(), nullptr, 10);
    return true;
}

bool parse_decimal(const std::string& word, double& value) {
    if (word.empty()) return false;
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && std::isfinite(value);
}

bool parse_um(const std::string& word, long long& grid_units) {
    double um = 0;
    if (!parse_decimal(word, um)) return false;
    double units = um * 200.0;
    double rounded = std::round(units);
    if (std::fabs(units - rounded) > 1e-6) return false;
    grid_units = static_cast<long long>(rounded);
    return true;
}

}  // namespace anstick
