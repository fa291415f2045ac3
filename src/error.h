#pragma once

#include <stdexcept>
#include <string>

namespace anstick {

// every input fault names the file, the line and the field
class InputError : public std::runtime_error {
public:
    InputError(const std::string& file, int line, const std::string& field, const std::string& what)
        : std::runtime_error(file + ":" + std::to_string(line) + ": field '" + field + "': " + what),
          file_(file), line_(line), field_(field) {}
    const std::string& file() const { return file_; }
    int line() const { return line_; }
    const std::string& field() const { return field_; }

private:
    std::string file_;
    int line_;
    std::string field_;
};

// a cell whose constraints cannot all hold
class InfeasibleError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// a result that anstick itself got wrong, such as an inverted shape
class InternalError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace anstick
