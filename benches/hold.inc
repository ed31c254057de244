* start-up hold: every ramp and step of the trip, settle, function and model testbenches and
* of the well-step block run starts this long after the enable edge, once the servo has started;
* benches/post.py and benches/model.py read the same line
.control
set hold = 400u
.endc
