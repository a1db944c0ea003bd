{% extends "trip.spice.j2" %}
{% block title %}* trip_fine: the trip bench of spad_frontend on {{ kit.name }} with a 0.1 ns step throughout, the reference for the relaxed step{% endblock %}

{% block step_options %}{% endblock %}

{% block tran %}tran 0.1n 2215n 0 0.1n{% endblock %}
