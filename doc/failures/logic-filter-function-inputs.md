# The loop filter's FINE stood still in Icarus

After the loop filter's products became shift and add, `rxpll_logic_tb` in Icarus showed FINE at 128 whatever the error, and `loop_filter_tb` failed five of its nine cases, while Verilator and the cold starts of the model bench ran normally.

The function that forms error times a gain word read the error's magnitude from a module-level net, and only the gain word was its argument. Icarus evaluates a continuous assignment again only when one of the expression's own operands changes, so a new error never reached the products.

The magnitude and the sign are now arguments of the function, and both testbenches pass in Icarus and Verilator.
