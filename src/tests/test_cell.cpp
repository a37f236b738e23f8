#define BOOST_TEST_MODULE cell
#include <boost/test/included/unit_test.hpp>
BOOST_AUTO_TEST_CASE(placeholder) {}
