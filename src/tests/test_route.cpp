#define BOOST_TEST_MODULE route
#include <boost/test/included/unit_test.hpp>
BOOST_AUTO_TEST_CASE(placeholder) {}
