// es_model: loop model command line

#include <iostream>
#include <string>
#include <vector>

#include "commands.hpp"

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    return es::run_command(args, std::cout, std::cerr);
}
