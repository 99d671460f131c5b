"""Gate-length check case: a deck written by Python with one device at 40 nm."""


def body(fins, name):
    return f"""
xib1 IB1 IB1 VDD VDD pfet nf={fins} len=40n
x{name} IB0 IB0 VDD VDD pfet nf={fins}
"""
